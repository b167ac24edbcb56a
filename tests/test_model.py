import math

import numpy as np
import pytest

from tubsteer import codes, model, netlist
from tubsteer.waveform import MeasurementError

LSB_CURRENT = 1.25e-3 / 1023
SWING = model.R_LOAD * 1.25e-3


def ideal_timing(delay=300e-12, rise=60e-12, fall=60e-12):
    ones = np.ones(model.BITS)
    return delay * ones, rise * ones, 0 * ones, fall * ones, 0 * ones


def ideal_currents():
    return LSB_CURRENT * 2.0 ** np.arange(model.BITS)


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return model.compile_model(tmp_path_factory.mktemp("image"))


def write(folder, current=None, conductance=None, timing=None):
    path = folder / "parameters.txt"
    current = ideal_currents() if current is None else current
    conductance = np.zeros(model.BITS) if conductance is None else conductance
    model.write_parameters(path, current, conductance, timing or ideal_timing(), 1.8)
    return path


# timing fit

def steps_table(delay, rise, fall, step_codes, rise_slope=None, fall_slope=None, swing=SWING):
    time = np.linspace(0, model.edge(len(step_codes)), 200001)
    table = {"time": time}
    rise_slope = np.zeros(model.BITS) if rise_slope is None else rise_slope
    fall_slope = np.zeros(model.BITS) if fall_slope is None else fall_slope
    levels = [-swing * (1 - 2 * code / codes.FULL_SCALE) for code in step_codes]
    for bit in range(model.BITS):
        share = np.zeros_like(time) + ((step_codes[0] >> bit) & 1)
        for index in range(1, len(step_codes)):
            old, new = (step_codes[index - 1] >> bit) & 1, (step_codes[index] >> bit) & 1
            if old == new:
                continue
            vdiff = (levels[index - 1] + levels[index]) / 2
            tau = rise[bit] + rise_slope[bit] * vdiff if new else fall[bit] + fall_slope[bit] * vdiff
            start = model.edge(index) + delay[bit]
            after = time > start
            share[after] = new + (old - new) * np.exp(-(time[after] - start) / tau)
        current = LSB_CURRENT * 2**bit
        table[f"v.xdut.vmeter_p{bit}#branch"] = current * share
        table[f"v.xdut.vmeter_n{bit}#branch"] = current * (1 - share)
    return table


def test_timing_fit_recovers_delay_and_time_constants():
    delay = np.linspace(200e-12, 400e-12, model.BITS)
    rise = np.linspace(50e-12, 150e-12, model.BITS)
    fall = np.linspace(80e-12, 120e-12, model.BITS)
    table = steps_table(delay, rise, fall, codes.step_codes())
    fitted_delay, fitted_rise, rise_slope, fitted_fall, fall_slope, polarity = model.timing_parameters(table, SWING)
    assert np.allclose(fitted_delay, delay, atol=1.5e-12)
    assert np.allclose(fitted_rise, rise, atol=1.5e-12)
    assert np.allclose(fitted_fall, fall, atol=1.5e-12)
    assert np.allclose(rise_slope, 0, atol=1e-11)
    assert np.all(polarity == 1)


def test_timing_fit_takes_the_slope_against_vdiff():
    delay = np.full(model.BITS, 250e-12)
    rise = np.full(model.BITS, 100e-12)
    fall = np.full(model.BITS, 100e-12)
    slope = np.full(model.BITS, 200e-12)  # s/V, 25 ps at either end of the swing
    table = steps_table(delay, rise, fall, codes.step_codes(), rise_slope=slope, fall_slope=-slope)
    _, fitted_rise, rise_slope, fitted_fall, fall_slope, _ = model.timing_parameters(table, SWING)
    assert np.allclose(rise_slope, slope, rtol=0.02)
    assert np.allclose(fall_slope, -slope, rtol=0.02)
    assert np.allclose(fitted_rise, rise, atol=1.5e-12)


def test_timing_fit_finds_a_bit_wired_the_other_way_round():
    ones = np.ones(model.BITS)
    table = steps_table(300e-12 * ones, 60e-12 * ones, 60e-12 * ones, codes.step_codes())
    table["v.xdut.vmeter_p3#branch"], table["v.xdut.vmeter_n3#branch"] = table["v.xdut.vmeter_n3#branch"], table["v.xdut.vmeter_p3#branch"]
    *_, polarity = model.timing_parameters(table, SWING)
    assert polarity[3] == -1
    assert np.sum(polarity) == model.BITS - 2


def test_timing_fit_refuses_a_bit_that_never_moves():
    ones = np.ones(model.BITS)
    table = steps_table(300e-12 * ones, 60e-12 * ones, 60e-12 * ones, codes.step_codes())
    table["v.xdut.vmeter_p5#branch"] = np.zeros_like(table["time"])
    table["v.xdut.vmeter_n5#branch"] = np.zeros_like(table["time"])
    with pytest.raises(MeasurementError, match="does not move"):
        model.timing_parameters(table, SWING)


def test_step_record_turns_each_bit_alone_at_both_ends():
    sequence = codes.step_codes()
    assert sequence[0] == 0
    for bit in range(model.BITS):
        assert (1 << bit) in sequence
        assert codes.FULL_SCALE - (1 << bit) in sequence


# currents from the DC log

def dc_log(current, conductance=None, units=True):
    conductance = np.zeros(model.BITS) if conductance is None else conductance
    lines = []
    for tag, level in (("p_mid", 0), ("p_low", -1), ("p_high", 1), ("n_mid", 0), ("n_low", -1), ("n_high", 1)):
        on = tag[0]
        for bit in range(model.BITS):
            value = current[bit] + conductance[bit] * level * model.HALF_SWING
            for side in ("p", "n"):
                lines.append(f"current {tag} {side} {bit} {value if side == on else 1e-15:.9e}")
    if units:
        for side in ("p", "n"):
            for bit in range(model.BITS):
                for index in range(1 << bit):
                    lines.append(f"unit {side} {bit} {index} {LSB_CURRENT:.9e}")
    return "\n".join(lines) + "\n"


def test_dc_parameters_take_current_and_slope():
    current = ideal_currents()
    conductance = 1e-9 * 2.0 ** np.arange(model.BITS)
    sides, units = model.read_currents(dc_log(current, conductance))
    measured, slope = model.dc_parameters(sides)
    assert np.allclose(measured, current, rtol=1e-6)
    assert np.allclose(slope, conductance, rtol=1e-4)
    assert len(units[9]) == 512


def test_dc_log_without_units_is_refused():
    with pytest.raises(MeasurementError, match="unit currents"):
        model.read_currents(dc_log(ideal_currents(), units=False))


def test_dc_log_missing_a_current_is_refused():
    text = "\n".join(line for line in dc_log(ideal_currents()).splitlines() if not line.startswith("current n_low n 4"))
    with pytest.raises(MeasurementError, match="n_low"):
        model.read_currents(text)


def test_array_units_come_from_the_drains():
    lines = [".subckt tubsteer_array vss vbn b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 rep"]
    count = 0
    for bit in range(model.BITS):
        for _ in range(1 << bit):
            lines.append(f"X{count} b{bit} vbn vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=18")
            count += 1
    lines.append(f"X{count} rep vbn vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=18")
    lines.append(".ends tubsteer_array")
    units = model.array_units("\n".join(lines))
    assert [len(units[bit]) for bit in range(model.BITS)] == [1 << bit for bit in range(model.BITS)]
    lines.insert(3, "X9999 b1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=18")
    with pytest.raises(MeasurementError, match="bit 1 has 3 units"):
        model.array_units("\n".join(lines))


def test_metered_variant_meters_every_switch_output():
    text = netlist.metered()
    for bit in range(model.BITS):
        assert f"vmeter_p{bit} outp outp{bit} 0" in text
        assert f"vmeter_n{bit} outn outn{bit} 0" in text
    assert ".subckt tubsteer_metered" in text


# the model in Icarus

def test_ideal_model_reads_the_ideal_held_record(image, tmp_path):
    sfdr_db, _ = model.tone_sfdr(image, write(tmp_path), tmp_path)
    assert sfdr_db == pytest.approx(70.23, abs=0.02)


def test_model_settles_to_its_static_levels(image, tmp_path):
    current = ideal_currents() * (1 + 0.01 * np.sin(np.arange(model.BITS)))
    conductance = 2e-9 * 2.0 ** np.arange(model.BITS)
    path = write(tmp_path, current, conductance)
    sequence = [0, 0, 1023, 1023, 511, 511, 512, 512, 341, 341]
    time, vdiff = model.play(image, path, sequence, 1, len(sequence) - 2, tmp_path)
    levels = model.static_levels(current, conductance, 1.8)
    for index in range(2, len(sequence) - 1, 2):
        settled = np.interp(model.edge(index) + 0.95 * model.PERIOD, time, vdiff)
        assert settled == pytest.approx(levels[sequence[index]], abs=1e-7)


def test_model_turns_a_late_major_bit_into_spurs(image, tmp_path):
    delay, rise, rise_slope, fall, fall_slope = ideal_timing()
    delay = delay.copy()
    delay[9] += 20e-12
    sfdr_db, _ = model.tone_sfdr(image, write(tmp_path, timing=(delay, rise, rise_slope, fall, fall_slope)), tmp_path)
    assert sfdr_db < 69


def test_model_refuses_incomplete_parameters(image, tmp_path):
    path = write(tmp_path)
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("fall_slope 7")) + "\n")
    with pytest.raises(MeasurementError, match="every parameter"):
        model.tone_sfdr(image, path, tmp_path)


def test_model_refuses_a_time_constant_that_turns_negative(image, tmp_path):
    delay, rise, rise_slope, fall, fall_slope = ideal_timing()
    rise_slope = rise_slope + 1e-9  # 125 ps less at one end than 60 ps
    with pytest.raises(MeasurementError, match="positive"):
        model.tone_sfdr(image, write(tmp_path, timing=(delay, rise, rise_slope, fall, fall_slope)), tmp_path)


def test_static_levels_of_an_ideal_dac_are_linear():
    levels = model.static_levels(ideal_currents(), np.zeros(model.BITS), 1.8)
    assert np.allclose(np.diff(levels), 2 * model.R_LOAD * LSB_CURRENT, rtol=1e-9)
    assert levels[0] == pytest.approx(-model.R_LOAD * np.sum(ideal_currents()), rel=1e-9)


def test_static_levels_follow_a_reversed_bit():
    current = ideal_currents()
    current[0] = -current[0]
    levels = model.static_levels(current, np.zeros(model.BITS), 1.8)
    assert levels[1] < levels[0]
    assert math.isclose(levels[2] - levels[0], 2 * model.R_LOAD * 2 * LSB_CURRENT, rel_tol=1e-9)


@pytest.mark.parametrize("tau_ps", [333.1, 560, 613])
def test_model_follows_every_code_when_settling_ends_near_an_edge(image, tmp_path, tau_ps):
    # slow bits whose settling ends close to the next edge must still take that edge
    delay, rise, rise_slope, fall, fall_slope = ideal_timing(delay=0.0, rise=tau_ps * 1e-12, fall=tau_ps * 1e-12)
    path = write(tmp_path, timing=(delay, rise, rise_slope, fall, fall_slope))
    generator = np.random.default_rng(int(tau_ps))
    sequence = [0, 0] + [int(code) for code in generator.integers(0, 1024, 40)]
    time, vdiff = model.play(image, path, sequence, 1, len(sequence) - 2, tmp_path)
    levels = model.static_levels(ideal_currents(), np.zeros(model.BITS), 1.8)
    for index in range(2, len(sequence) - 1):
        settled = np.interp(model.edge(index) + 0.999 * model.PERIOD, time, vdiff)
        assert settled == pytest.approx(levels[sequence[index]], abs=2e-3), f"code {sequence[index]} at edge {index}"
