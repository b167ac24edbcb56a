import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tubsteer.bias import (
    expected_unity_gain,
    loop_margins,
    node_capacitance,
    replica_transconductance,
    settling_time,
    startup,
    tian_loop_gain,
)
from tubsteer.waveform import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
POST = ROOT / "benches" / "post.py"
SWEEP = np.logspace(0, 10, 201)
I_REF = 39.10e-6
BAND = 0.2e-3


def run_post(bench, folder):
    return subprocess.run([sys.executable, str(POST), bench, str(folder)], capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


def poles(frequency, gain, *corners):
    result = gain * np.ones_like(frequency, dtype=complex)
    for corner in corners:
        result = result / (1 + 1j * frequency / corner)
    return result


# known loops

def test_single_pole_loop():
    unity_gain, margin = loop_margins(SWEEP, poles(SWEEP, 1000, 100))
    exact = 100 * math.sqrt(1000**2 - 1)
    assert unity_gain == pytest.approx(exact, rel=1e-4)
    assert margin == pytest.approx(180 - math.degrees(math.atan(exact / 100)), abs=0.01)
    assert margin == pytest.approx(90, abs=0.1)


def test_second_pole_at_the_crossing_leaves_45_degrees():
    first = 100.0
    second = 1000 * first / math.sqrt(2)
    unity_gain, margin = loop_margins(SWEEP, poles(SWEEP, 1000, first, second))

    # |T| = 1 is a quadratic in f squared
    a, b, c = 1 / (first * second) ** 2, 1 / first**2 + 1 / second**2, 1 - 1000**2
    exact = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    phase = math.degrees(math.atan(exact / first) + math.atan(exact / second))
    assert unity_gain == pytest.approx(exact, rel=1e-3)
    assert margin == pytest.approx(180 - phase, abs=0.05)
    assert margin == pytest.approx(45, abs=1)


@pytest.mark.parametrize("gain", [
    poles(SWEEP, 0.5, 100),
    poles(SWEEP, 1000, 1e12),
    -poles(SWEEP, 1000, 100),
])
def test_loop_without_a_crossing_from_negative_feedback_fails(gain):
    with pytest.raises(MeasurementError):
        loop_margins(SWEEP, gain)


def test_loop_margins_refuse_bad_sweeps():
    gain = poles(SWEEP, 1000, 100)
    with pytest.raises(MeasurementError):
        loop_margins(SWEEP[::-1], gain)
    with pytest.raises(MeasurementError):
        loop_margins(SWEEP[:-1], gain)
    gain[50] = np.nan
    with pytest.raises(MeasurementError):
        loop_margins(SWEEP, gain)


# Tian injection on a network with loads on both sides

GM = 250e-6
LOAD_C = 300e-12
DRIVER_C = 100e-12


def network(frequency, reverse=0.0):
    omega = 2 * np.pi * frequency
    driver = 1e-9 + 1j * omega * DRIVER_C
    forward = GM / (1 + 1j * frequency / 1e9)
    backward = reverse * np.ones_like(omega)
    load = 2e-6 + 1j * omega * LOAD_C
    return driver, forward, backward, load


def injection_runs(frequency, reverse=0.0):
    # unknowns v_driver, v_load and the current through the series source, driver to load
    driver_run = []
    load_run = []
    through_run = []
    for y11, y12, y21, y22 in zip(*network(frequency, reverse)):
        matrix = np.array([[y11, y12, 1], [y21, y22, -1], [1, -1, 0]], dtype=complex)
        voltage = np.linalg.solve(matrix, [0, 0, 1])
        current = np.linalg.solve(matrix, [1, 0, 0])
        driver_run.append(voltage[0])
        load_run.append(voltage[1])
        through_run.append(current[2])
    return np.array(driver_run), np.array(load_run), np.array(through_run)


def test_tian_recovers_a_known_loop_gain():
    driver, forward, _, load = network(SWEEP)
    known = forward / (driver + load)
    measured = tian_loop_gain(*injection_runs(SWEEP))
    assert np.allclose(measured, known, rtol=1e-9, atol=0)

    unity_gain, margin = loop_margins(SWEEP, measured)
    assert unity_gain == pytest.approx(GM / (2 * np.pi * (LOAD_C + DRIVER_C)), rel=2e-3)
    assert margin == pytest.approx(90, abs=1)


def test_tian_is_tight_enough_to_see_sign_and_scale_slips():
    driver, load, through = injection_runs(SWEEP)
    known = tian_loop_gain(driver, load, through)
    crossing = np.argmin(np.abs(np.abs(known) - 1))
    for slipped in (
        tian_loop_gain(driver, load, -through),
        tian_loop_gain(-driver, load, through),
        tian_loop_gain(driver, load, through, injected=2.0),
        tian_loop_gain(2 * driver, load, through),
    ):
        assert abs(slipped[crossing] / known[crossing] - 1) > 0.1

    # the voltage run alone misses the driver side's load
    alone = -driver / load
    assert abs(alone[crossing] / known[crossing] - 1) > 0.1


def test_tian_keeps_reverse_transmission():
    driver, forward, backward, load = network(SWEEP, reverse=5e-6)
    measured = tian_loop_gain(*injection_runs(SWEEP, reverse=5e-6))
    assert np.allclose(measured, (forward - backward) / (driver + 2 * backward + load), rtol=1e-9)


def test_tian_refuses_runs_of_different_length_or_an_empty_break():
    driver, load, through = injection_runs(SWEEP)
    with pytest.raises(MeasurementError):
        tian_loop_gain(driver, load[:-1], through)
    with pytest.raises(MeasurementError):
        tian_loop_gain(driver, np.zeros_like(load), through)


# replica and node

def test_replica_transconductance_from_two_points():
    assert replica_transconductance([38.9045e-6, 39.2955e-6], [0.8300, 0.8315]) == pytest.approx(0.391e-6 / 0.0015)
    with pytest.raises(MeasurementError):
        replica_transconductance([38.9045e-6, 39.2955e-6], [0.8315, 0.8300])
    with pytest.raises(MeasurementError):
        replica_transconductance([38.9045e-6, 39.2955e-6], [0.83, 0.83])


def test_node_capacitance_beside_a_large_conductance():
    omega = 2 * np.pi * SWEEP
    admittance = GM / (1 + 1j * SWEEP / 1e9) + 1j * omega * LOAD_C
    assert node_capacitance(SWEEP, 1 / admittance) == pytest.approx(LOAD_C, rel=1e-3)
    with pytest.raises(MeasurementError):
        node_capacitance(SWEEP[101:], 1 / admittance[101:])


# loop post-processing

def write_columns(path, names, columns):
    lines = [" ".join(names)]
    for row in zip(*columns):
        lines.append(" ".join(f"{value:.10e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def write_loop(folder):
    driver, load, through = injection_runs(SWEEP)
    y11, y12, y21, y22 = network(SWEEP)
    node = 1 / (y11 + y12 + y21 + y22)
    names = ["frequency"]
    columns = [SWEEP]
    for name, values in (("driver", driver), ("load", load), ("through", through), ("node", node)):
        names += [f"{name}_re", f"{name}_im"]
        columns += [values.real, values.imag]
    write_columns(folder / "loop_gain.txt", names, columns)

    currents = I_REF * np.array([0.995, 1.005])
    write_columns(folder / "loop_replica.txt", ["i-sweep", "v(vbn)"], [currents, 0.83 + (currents - I_REF) / GM])


def test_post_loop_of_a_known_network(tmp_path):
    write_loop(tmp_path)
    result = figures(run_post("loop", tmp_path))
    assert result["gm_us"] == pytest.approx(GM * 1e6, rel=1e-6)
    assert result["c_pf"] == pytest.approx((LOAD_C + DRIVER_C) * 1e12, rel=1e-3)
    assert result["ugf_ratio"] == pytest.approx(1, abs=0.01)
    assert result["pm_deg"] == pytest.approx(90, abs=1)
    assert result["ugf_hz"] == pytest.approx(expected_unity_gain(GM, LOAD_C + DRIVER_C), rel=0.01)


def test_post_loop_refuses_garbled_and_incomplete_tables(tmp_path):
    write_loop(tmp_path)
    path = tmp_path / "loop_gain.txt"
    good = path.read_text()

    lines = good.splitlines()
    path.write_text("\n".join(lines[:60] + [lines[60].replace("e-", "x-")] + lines[61:]) + "\n")
    result = run_post("loop", tmp_path)
    assert result.returncode != 0 and result.stdout == ""

    path.write_text("\n".join([lines[0].replace("through_im", "through")] + lines[1:]) + "\n")
    result = run_post("loop", tmp_path)
    assert result.returncode != 0 and result.stdout == ""

    path.write_text(good)
    (tmp_path / "loop_replica.txt").unlink()
    result = run_post("loop", tmp_path)
    assert result.returncode != 0 and result.stdout == ""


# start-up records

REMOVAL = 50e-6
RESTORE = 151e-6
FINAL = 0.83
TAU = 1.2e-6
STEP = 0.4


def startup_record(settle_offset=0.0, recover_offset=0.0, end=200e-6, step=20e-9):
    # vbn starts an exponential approach at 4 us and again 0.5 us after the restore
    time = np.arange(10e-9, end + step / 2, step)
    reference = np.interp(time, [0, 1e-6, REMOVAL, REMOVAL + 5e-9, RESTORE, RESTORE + 5e-9],
                          [0, I_REF, I_REF, 0, 0, I_REF])
    vbn = np.where(time < 4e-6, FINAL - STEP * (1 - time / 4e-6) - STEP, FINAL - STEP)
    approach = time >= 4e-6
    vbn[approach] = FINAL + settle_offset - STEP * np.exp(-(time[approach] - 4e-6) / TAU)
    off = time >= REMOVAL
    vbn[off] = FINAL - 0.03 * np.log1p((time[off] - REMOVAL) / 1e-6)
    back = time >= RESTORE + 0.5e-6
    vbn[back] = FINAL + recover_offset - STEP * np.exp(-(time[back] - RESTORE - 0.5e-6) / TAU)

    # the output current falls as 1 / (t + 1 us) after the removal
    output = np.where(time < REMOVAL, 1.25e-3, 1.25e-3 * 1e-6 / (time - REMOVAL + 1e-6))
    return time, vbn, np.full_like(time, FINAL), output, reference


def test_startup_of_known_exponential_approaches():
    settle, (after_10, after_100), recover = startup(*startup_record())
    time_in_band = TAU * math.log(STEP / BAND)
    assert settle == pytest.approx(4e-6 + time_in_band, abs=5e-9)
    assert recover == pytest.approx(0.5e-6 + time_in_band, abs=5e-9)
    assert after_10 == pytest.approx(1.25e-3 / 11, rel=1e-3)
    assert after_100 == pytest.approx(1.25e-3 / 101, rel=1e-3)


@pytest.mark.parametrize("offsets", [(0.5e-3, 0.0), (0.0, -0.3e-3)])
def test_startup_that_never_comes_within_the_band_fails(offsets):
    with pytest.raises(MeasurementError):
        startup(*startup_record(*offsets))


def test_startup_that_enters_the_band_as_the_record_ends_fails():
    end = RESTORE + 0.5e-6 + TAU * math.log(STEP / BAND) + 1e-6
    with pytest.raises(MeasurementError):
        startup(*startup_record(end=end))


def test_startup_needs_removal_and_restore():
    time, vbn, final, output, reference = startup_record()
    with pytest.raises(MeasurementError):
        startup(time, vbn, final, output, np.minimum(reference, np.where(time < REMOVAL, I_REF, 0)))
    with pytest.raises(MeasurementError):
        startup(time, vbn, final, output, np.where(time < 1e-6, I_REF, reference))
    with pytest.raises(MeasurementError):
        startup(time, vbn, final, -output, reference)


def test_settling_time_of_a_record_already_in_the_band():
    time = np.linspace(0, 20e-6, 101)
    assert settling_time(time, np.full_like(time, FINAL + 0.1e-3), FINAL, 0, 20e-6) == 0.0


def write_startup(folder, record):
    write_columns(folder / "startup.txt", ["time", "v(vbn)", "vbn_final", "output", "reference"], record)


def test_post_startup_of_a_known_record(tmp_path):
    write_startup(tmp_path, startup_record())
    result = figures(run_post("startup", tmp_path))
    time_in_band = TAU * math.log(STEP / BAND)
    assert result["settle_us"] == pytest.approx((4e-6 + time_in_band) * 1e6, abs=0.01)
    assert result["recover_us"] == pytest.approx((0.5e-6 + time_in_band) * 1e6, abs=0.01)
    assert result["off_10us_ua"] == pytest.approx(1250 / 11, rel=1e-3)
    assert result["off_100us_ua"] == pytest.approx(1250 / 101, rel=1e-3)


def test_post_startup_refuses_garbled_and_incomplete_tables(tmp_path):
    record = startup_record()
    write_startup(tmp_path, record)
    path = tmp_path / "startup.txt"
    lines = path.read_text().splitlines()

    path.write_text("\n".join(lines[:500] + ["garbled"] + lines[501:]) + "\n")
    result = run_post("startup", tmp_path)
    assert result.returncode != 0 and result.stdout == ""

    write_columns(path, ["time", "v(vbn)", "output", "reference"], [record[0], record[1], record[3], record[4]])
    result = run_post("startup", tmp_path)
    assert result.returncode != 0 and result.stdout == ""
