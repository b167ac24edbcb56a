import math

import numpy as np
import pytest

from tubsteer import noise
from tubsteer.noise import (
    BOLTZMANN,
    analyse,
    array_drains,
    device_group,
    device_totals,
    figures,
    full_scale_snr_db,
    integrate_power,
    integrate_rms,
    read_values,
    spot_density,
    thermal_density,
)
from tubsteer.waveform import MeasurementError

LSB = 244.38e-6
RESISTANCE = 100.0
TEMP_C = 27.0


def sweep(start=5.0, stop=50e6, per_decade=20):
    count = round(per_decade * math.log10(stop / start))
    return start * 10 ** (np.arange(count + 1) / per_decade)


# integration

def test_white_density_integrates_to_density_squared_times_band():
    frequency = sweep()
    density = np.full(frequency.size, 2.5e-9)
    assert integrate_power(frequency, density) == pytest.approx(2.5e-9**2 * (50e6 - 5), rel=1e-12)


def test_flicker_density_integrates_to_a_logarithm():
    frequency = sweep(10, 1e6, 7)
    density = np.sqrt(1e-14 / frequency)
    assert integrate_power(frequency, density) == pytest.approx(1e-14 * math.log(1e5), rel=1e-9)


def test_power_law_segments_are_exact_for_any_slope():
    frequency = sweep(1e3, 1e7, 3)
    density = 1e-6 / frequency
    exact = 1e-12 * (1 / 1e3 - 1 / 1e7)
    assert integrate_power(frequency, density) == pytest.approx(exact, rel=1e-9)


def test_single_pole_density_matches_its_closed_form():
    pole = 2e6
    frequency = sweep(5, 50e6, 20)
    density = 3e-9 / np.sqrt(1 + (frequency / pole) ** 2)
    exact = 9e-18 * pole * (math.atan(50e6 / pole) - math.atan(5 / pole))
    assert integrate_rms(frequency, density) == pytest.approx(math.sqrt(exact), rel=2e-3)


def test_zero_density_segments_are_trapezoids():
    frequency = np.array([1.0, 2.0, 3.0])
    density = np.array([0.0, 1.0, 1.0])
    assert integrate_power(frequency, density) == pytest.approx(0.5 + 1.0)


@pytest.mark.parametrize(
    "frequency, density",
    [
        ([1.0], [1.0]),
        ([1.0, 1.0], [1.0, 1.0]),
        ([2.0, 1.0], [1.0, 1.0]),
        ([0.0, 1.0], [1.0, 1.0]),
        ([1.0, 2.0], [1.0, -1.0]),
        ([1.0, 2.0], [1.0, math.nan]),
        ([1.0, 2.0, 3.0], [1.0, 1.0]),
    ],
)
def test_refuses_a_bad_spectrum(frequency, density):
    with pytest.raises(MeasurementError):
        integrate_power(frequency, density)


def test_spot_density_interpolates_on_log_scales():
    frequency = sweep(5, 50e6, 20)
    density = 1e-7 / np.sqrt(frequency)
    assert spot_density(frequency, density, 1e6) == pytest.approx(1e-10, rel=1e-9)
    assert spot_density(frequency, density, 3.3e6) == pytest.approx(1e-7 / math.sqrt(3.3e6), rel=1e-9)
    with pytest.raises(MeasurementError):
        spot_density(frequency, density, 60e6)


# hand figures

def test_thermal_noise_of_100_ohm_at_27_c():
    assert thermal_density(100, 27) == pytest.approx(1.2873e-9, rel=1e-4)
    with pytest.raises(MeasurementError):
        thermal_density(0, 27)


def test_full_scale_snr():
    signal = 1023 * LSB / (2 * math.sqrt(2))
    assert full_scale_snr_db(LSB, signal / 1000) == pytest.approx(60.0)
    with pytest.raises(MeasurementError):
        full_scale_snr_db(-LSB, 1e-6)


# ngspice's printed totals

def test_reads_name_value_lines(tmp_path):
    path = tmp_path / "values.txt"
    path.write_text("onoise_total = 1.5e-05\n\nvdiff = -1.25e-01\n")
    assert read_values(path) == {"onoise_total": 1.5e-5, "vdiff": -0.125}


@pytest.mark.parametrize("text", ["", "onoise_total 1.5e-05\n", "a = b\n", "a = 1\na = 2\n", "a = nan\n"])
def test_refuses_garbled_values(tmp_path, text):
    path = tmp_path / "values.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_values(path)


MOSFET = "m.xswitch9.xcasp.msky130_fd_pr__nfet_01v8"
LOAD = "r.xrloadp.rsky130_fd_pr__res_generic_po"


def test_device_totals_leave_out_the_generators():
    totals = {
        "onoise_total": 3.0,
        f"onoise_total.{MOSFET}": 1.0,
        f"onoise_total.{MOSFET}.id": 0.9,
        f"onoise_total.{MOSFET}.1overf": 0.4,
        f"onoise_total_{LOAD}": 2.0,
        f"onoise_total_{LOAD}_thermal": 2.0,
        "onoise_total_rtie": 0.1,
        "onoise_total_rtie_thermal": 0.1,
        f"inoise_total.{MOSFET}": 7.0,
    }
    assert device_totals(totals) == {MOSFET: 1.0, LOAD: 2.0, "rtie": 0.1}


def test_devices_fall_into_their_groups():
    drains = {"x0": "b9", "x7": "rep", "x8": "vss"}
    assert device_group(MOSFET) == "cascodes"
    assert device_group("m.xswitch3.xbl.msky130_fd_pr__nfet_01v8") == "cascodes"
    assert device_group("m.xswitch0.xswn.msky130_fd_pr__nfet_01v8") == "switches"
    assert device_group("m.xswitch3.xcapn.msky130_fd_pr__pfet_01v8") == "crr"
    assert device_group("m.xswitch3.xdump.msky130_fd_pr__nfet_01v8") == "crr"
    assert device_group("m.xbias.xcopy.msky130_fd_pr__nfet_01v8") == "bias"
    assert device_group("rtie") == "bias"
    assert device_group(LOAD) == "loads"
    assert device_group("m.xarray.x0.msky130_fd_pr__nfet_01v8", drains) == "array"
    assert device_group("m.xarray.x7.msky130_fd_pr__nfet_01v8", drains) == "bias"
    assert device_group("m.xarray.x8.msky130_fd_pr__nfet_01v8", drains) == "array"
    assert device_group("m.xarray.xreplica.xa.xb.xcs.msky130_fd_pr__nfet_01v8") == "bias"
    assert device_group("m.xarray.xbit4.xa.xcs.msky130_fd_pr__nfet_01v8") == "array"
    for device in ("m.xlatch9.xm1.msky130_fd_pr__nfet_01v8", "m.xarray.x99.msky130_fd_pr__nfet_01v8"):
        with pytest.raises(MeasurementError):
            device_group(device, drains)


def test_array_drains_from_the_extracted_netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(
        "* listed cells\n"
        ".subckt tubsteer_bias avdd vss iref vbn vbc rep\n"
        "xswitch xrep avdd rep vss sky130_fd_pr__nfet_01v8 w=4 l=0.15\n"
        ".ends\n"
        ".subckt tubsteer_array vss vbn b0 b1 rep\n"
        "X0 b1 vbn vss vss sky130_fd_pr__nfet_01v8 ad=0.627 w=2.2 l=18\n"
        "X1 rep vbn vss vss sky130_fd_pr__nfet_01v8 ad=0.627 w=2.2 l=18\n"
        "C0 b1 vss 1.5f\n"
        ".ends\n"
    )
    assert array_drains(path) == {"x0": "b1", "x1": "rep"}
    with pytest.raises(MeasurementError):
        array_drains(tmp_path / "none.spice")


# a whole corner folder

def write_corner(folder, load_scale=1.0, temp_c=TEMP_C):
    """A corner folder as benches/noise.sp leaves it, white noise from two loads and 1023 units."""
    folder.mkdir(parents=True, exist_ok=True)
    frequency = sweep()
    band = frequency[-1] - frequency[0]
    load_power = 4 * BOLTZMANN * (temp_c + 273.15) * RESISTANCE * band * load_scale**2
    unit_power = load_power / 1023
    bias_power = load_power / 4
    total = math.sqrt(2 * load_power + 1023 * unit_power + bias_power)
    density = total / math.sqrt(band)
    full_scale = 1023 * LSB / 2

    netlist = [".subckt tubsteer_array vss vbn b0 rep"]
    netlist += [f"X{unit} b0 vbn vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=18" for unit in range(1023)]
    netlist += ["X1023 rep vbn vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=18", ".ends"]
    (folder / "cells.spice").write_text("\n".join(netlist) + "\n")

    for code in noise.CODES:
        rows = ["frequency onoise_spectrum"] + [f"{f:.10e} {density:.10e}" for f in frequency]
        (folder / f"noise_density_code{code}.txt").write_text("\n".join(rows) + "\n")

        lines = [f"onoise_total = {total:.10e}", f"inoise_total = {total:.10e}"]
        for side in ("p", "n"):
            name = f"r.xrload{side}.rsky130_fd_pr__res_generic_po"
            lines += [f"onoise_total_{name} = {math.sqrt(load_power):.10e}", f"onoise_total_{name}_thermal = {math.sqrt(load_power):.10e}"]
        for unit in range(1023):
            lines.append(f"onoise_total.m.xarray.x{unit}.msky130_fd_pr__nfet_01v8 = {math.sqrt(unit_power):.10e}")
        lines.append(f"onoise_total.m.xarray.x1023.msky130_fd_pr__nfet_01v8 = {math.sqrt(bias_power):.10e}")
        (folder / f"noise_total_code{code}.txt").write_text("\n".join(lines) + "\n")

        side = code / 1023
        current_p, current_n = 1.25e-3 * side, 1.25e-3 * (1 - side)
        operating = {
            "vdiff": full_scale * (2 * side - 1),
            "drop_p": current_p * RESISTANCE,
            "drop_n": current_n * RESISTANCE,
            "current_p": current_p,
            "current_n": current_n,
            "temp_c": temp_c,
        }
        (folder / f"noise_op_code{code}.txt").write_text("".join(f"{name} = {value:.10e}\n" for name, value in operating.items()))
    return total


def test_analyse_a_corner(tmp_path):
    total = write_corner(tmp_path / "tt")
    values = figures(analyse(tmp_path / "tt"))
    assert values["lsb_uv"] == pytest.approx(LSB * 1e6)
    assert values["noise_uv_code511"] == pytest.approx(total * 1e6, rel=1e-6)
    assert values["density_1mhz_nv_code0"] == pytest.approx(total / math.sqrt(50e6 - 5) * 1e9, rel=1e-6)
    assert values["snr_db_code1023"] == pytest.approx(full_scale_snr_db(LSB, total), rel=1e-9)
    assert values["load_ohm_p"] == pytest.approx(RESISTANCE)
    assert values["load_over_4ktr_code0"] == pytest.approx(1.0, rel=1e-6)
    assert values["share_loads_code511"] == pytest.approx(2 / 3.25, rel=1e-6)
    assert values["share_array_code511"] == pytest.approx(1 / 3.25, rel=1e-6)
    assert values["share_bias_code511"] == pytest.approx(0.25 / 3.25, rel=1e-6)
    assert values["load_hand_nv"] == pytest.approx(thermal_density(RESISTANCE, TEMP_C) * 1e9)


def test_silent_load_resistors_fail_the_run(tmp_path):
    write_corner(tmp_path / "tt", load_scale=1e-3)
    with pytest.raises(MeasurementError, match="4kTR"):
        analyse(tmp_path / "tt")


def test_an_integral_off_ngspice_fails_the_run(tmp_path):
    folder = tmp_path / "tt"
    write_corner(folder)
    path = folder / "noise_total_code511.txt"
    lines = path.read_text().splitlines()
    lines[0] = "onoise_total = 1.0e-03"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="disagrees"):
        analyse(folder)


def test_a_sweep_short_of_50_mhz_fails_the_run(tmp_path):
    folder = tmp_path / "tt"
    write_corner(folder)
    path = folder / "noise_density_code0.txt"
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(MeasurementError, match="50"):
        analyse(folder)


def test_document_names_the_generator_and_the_run(tmp_path):
    results = {}
    for corner, temp_c in zip(noise.CORNERS, (27, -40, 125)):
        write_corner(tmp_path / corner, temp_c=temp_c)
        results[corner] = analyse(tmp_path / corner)
    text = noise.document(results, "abc1234")
    assert "tubsteer.noise" in text.splitlines()[0]
    assert "estimate" in text
    assert "abc1234" in text
    assert "signoff sim signoff/tubsteer.toml noise --corner tt,ss,ff" in text
    assert text.count("| tt | ") == 3 + 1
