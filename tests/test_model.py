import math

import numpy as np
import pytest

from tubsteer import codes, model, netlist
from tubsteer.waveform import MeasurementError

LSB_CURRENT = 1.25e-3 / 1023
LOAD = {"supply": 1.8, "r_load": 104.0, "c_load": 2.1e-12}
SWING = LOAD["r_load"] * 1.25e-3


def ideal_timing(delay=300e-12, rise=60e-12, fall=60e-12, slope=0.0):
    ones = np.ones(model.BITS)
    return {"delay": delay * ones, "delay_slope": slope * ones, "rise": rise * ones, "fall": fall * ones}


def ideal_currents():
    return LSB_CURRENT * 2.0 ** np.arange(model.BITS)


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return model.compile_model(tmp_path_factory.mktemp("image"))


def write(folder, current=None, conductance=None, timing=None, load=LOAD):
    path = folder / "parameters.txt"
    current = ideal_currents() if current is None else current
    conductance = np.zeros(model.BITS) if conductance is None else conductance
    model.write_parameters(path, current, conductance, timing or ideal_timing(), load)
    return path


# timing fit

def steps_table(delay, rise, fall, step_codes, slope=None, tail=0.0, spike=0.0):
    """Metered currents of the step record: delay + slope direction imbalance, then an exponential.

    tail adds that share of the step as a slow 1 ns exponential from the same instant, and
    spike a 10 ps pulse of that height at the switching instant.
    """
    time = np.linspace(0, model.edge(len(step_codes)), 200001)
    table = {"time": time}
    slope = np.zeros(model.BITS) if slope is None else slope
    levels = [SWING * (2 * code / codes.FULL_SCALE - 1) for code in step_codes]
    for bit in range(model.BITS):
        share = np.zeros_like(time) + ((step_codes[0] >> bit) & 1)
        for index in range(1, len(step_codes)):
            old, new = (step_codes[index - 1] >> bit) & 1, (step_codes[index] >> bit) & 1
            if old == new:
                continue
            direction = 1 if new else -1
            start = model.edge(index) + delay[bit] + slope[bit] * direction * levels[index - 1]
            tau = rise[bit] if new else fall[bit]
            after = time > start
            elapsed = time[after] - start
            fast = 1 - np.exp(-elapsed / tau)
            slow = 1 - np.exp(-elapsed / 1e-9)
            pulse = spike * (elapsed < 10e-12)
            share[after] = old + (new - old) * ((1 - tail) * fast + tail * slow + pulse)
        current = LSB_CURRENT * 2**bit
        table[f"v.xdut.vmeter_p{bit}#branch"] = current * share
        table[f"v.xdut.vmeter_n{bit}#branch"] = current * (1 - share)
    return table


def fit(table):
    return model.timing_parameters(table, ideal_currents(), np.zeros(model.BITS), LOAD)


def test_timing_fit_recovers_delay_and_time_constants():
    delay = np.linspace(200e-12, 400e-12, model.BITS)
    rise = np.linspace(50e-12, 150e-12, model.BITS)
    fall = np.linspace(80e-12, 120e-12, model.BITS)
    result = fit(steps_table(delay, rise, fall, codes.step_codes()))
    assert np.allclose(result["delay"], delay, atol=1.5e-12)
    assert np.allclose(result["rise"], rise, atol=1.5e-12)
    assert np.allclose(result["fall"], fall, atol=1.5e-12)
    assert np.allclose(result["delay_slope"], 0, atol=2e-11)
    assert np.all(result["polarity"] == 1)
    assert np.all(result["area_residual"] < 0.2e-12)
    assert np.all(result["waveform_residual"] < 0.01)


def test_timing_fit_takes_the_delay_slope_on_direction_times_imbalance():
    delay = np.full(model.BITS, 250e-12)
    rise = np.full(model.BITS, 100e-12)
    fall = np.full(model.BITS, 140e-12)
    slope = np.linspace(-300e-12, 300e-12, model.BITS)  # s/V, up to 39 ps at either end of the swing
    result = fit(steps_table(delay, rise, fall, codes.step_codes(), slope=slope))
    assert np.allclose(result["delay_slope"], slope, atol=8e-12)
    assert np.allclose(result["delay"], delay, atol=1.5e-12)
    assert np.allclose(result["rise"], rise, atol=1.5e-12)
    assert np.allclose(result["fall"], fall, atol=1.5e-12)


def test_timing_fit_keeps_the_charge_of_a_slow_tail_without_clipping_the_delay():
    # a 1 ns tail raises the area and not the 50 % time; the delay must stay near the instant
    ones = np.ones(model.BITS)
    result = fit(steps_table(300e-12 * ones, 150e-12 * ones, 150e-12 * ones, codes.step_codes(), tail=0.05, spike=1.0))
    area = 300e-12 + 0.95 * 150e-12 + 0.05 * 1e-9 - 1.0 * 10e-12
    assert np.all(result["delay"] > 200e-12) and np.all(result["delay"] < 320e-12)
    assert np.allclose(result["delay"] + result["rise"], area, atol=2e-12)
    assert np.all(result["waveform_residual"] > 0.005)


def test_timing_fit_prints_the_residual_of_a_form_it_cannot_follow():
    ones = np.ones(model.BITS)
    table = steps_table(300e-12 * ones, 60e-12 * ones, 60e-12 * ones, codes.step_codes())
    late = steps_table(360e-12 * ones, 60e-12 * ones, 60e-12 * ones, codes.step_codes())
    # bit 4 turns on 60 ps late from code 0 alone, which no delay slope reproduces
    window = table["time"] < model.edge(11)
    for side in ("p", "n"):
        name = f"v.xdut.vmeter_{side}4#branch"
        table[name] = np.where(window, late[name], table[name])
    result = fit(table)
    assert result["area_residual"][4] == pytest.approx(15e-12, abs=2e-12)
    assert result["area_residual"][3] < 0.2e-12


def test_timing_fit_finds_a_bit_wired_the_other_way_round():
    ones = np.ones(model.BITS)
    table = steps_table(300e-12 * ones, 60e-12 * ones, 60e-12 * ones, codes.step_codes())
    table["v.xdut.vmeter_p3#branch"], table["v.xdut.vmeter_n3#branch"] = table["v.xdut.vmeter_n3#branch"], table["v.xdut.vmeter_p3#branch"]
    result = fit(table)
    assert result["polarity"][3] == -1
    assert np.sum(result["polarity"]) == model.BITS - 2


def test_timing_fit_refuses_a_bit_that_never_moves():
    ones = np.ones(model.BITS)
    table = steps_table(300e-12 * ones, 60e-12 * ones, 60e-12 * ones, codes.step_codes())
    table["v.xdut.vmeter_p5#branch"] = np.zeros_like(table["time"])
    table["v.xdut.vmeter_n5#branch"] = np.zeros_like(table["time"])
    with pytest.raises(MeasurementError, match="does not move"):
        fit(table)


def channel_table(table):
    return {"time": table["time"]} | {
        f"channel{bit}": table[f"v.xdut.vmeter_p{bit}#branch"] - table[f"v.xdut.vmeter_n{bit}#branch"]
        for bit in range(model.BITS)}


def test_switching_delays_are_delay_plus_the_mean_time_constant():
    delay = np.linspace(200e-12, 400e-12, model.BITS)
    rise = np.linspace(50e-12, 150e-12, model.BITS)
    fall = np.linspace(80e-12, 120e-12, model.BITS)
    table = channel_table(steps_table(delay, rise, fall, codes.step_codes()))
    assert np.allclose(model.switching_delays(table), delay + (rise + fall) / 2, atol=1e-12)


def test_switching_delays_leave_out_the_imbalance_term():
    delay = np.full(model.BITS, 250e-12)
    slope = np.linspace(-300e-12, 300e-12, model.BITS)
    table = channel_table(steps_table(delay, np.full(model.BITS, 90e-12), np.full(model.BITS, 110e-12),
                                      codes.step_codes(), slope=slope))
    assert np.allclose(model.switching_delays(table), 350e-12, atol=1e-12)


def test_switching_delays_refuse_a_channel_that_never_moves():
    table = channel_table(steps_table(np.full(model.BITS, 250e-12), np.full(model.BITS, 90e-12),
                                      np.full(model.BITS, 90e-12), codes.step_codes()))
    table["channel4"] = np.zeros_like(table["time"])
    with pytest.raises(MeasurementError, match="bit 4"):
        model.switching_delays(table)


def test_step_record_turns_each_bit_alone_at_both_ends():
    sequence = codes.step_codes()
    assert sequence[0] == 0
    for bit in range(model.BITS):
        assert (1 << bit) in sequence
        assert codes.FULL_SCALE - (1 << bit) in sequence


# currents from the DC log

def dc_log(current, conductance=None, units=True, r_load=LOAD["r_load"]):
    conductance = np.zeros(model.BITS) if conductance is None else conductance
    lines = ["vbn_op = 8.3111902391e-01", f"hold_n = {model.HALF_SWING / r_load - model.BITS * 1e-15:.10e}"]
    for tag, level in (("p_mid", 0), ("p_low", -1), ("p_high", 1), ("n_mid", 0), ("n_low", -1), ("n_high", 1)):
        on = tag[0]
        for bit in range(model.BITS):
            value = current[bit] + conductance[bit] * level * model.HALF_SWING
            for side in ("p", "n"):
                lines.append(f"current_{tag}_{side}{bit} = {value if side == on else 1e-15:.10e}")
    if units:
        for side in ("p", "n"):
            for bit in range(model.BITS):
                for index in range(1 << bit):
                    lines.append(f"unit_{side}_{bit}_{index} = {LSB_CURRENT:.10e}")
    return "\n".join(lines) + "\n"


def test_held_load_reads_the_resistor_of_the_dc_run():
    text = dc_log(ideal_currents(), r_load=109.5)
    sides, _ = model.read_currents(text)
    assert model.held_load(text, sides) == pytest.approx(109.5, rel=1e-6)
    with pytest.raises(MeasurementError, match="hold_n"):
        model.held_load(text.replace("hold_n =", "hold_x ="), sides)


STEPS_LOG = """vbn_op = 8.31e-01
load_drop = 1.3687500000e-01
load_current = 1.2500000000e-03
load_c = 2.2500000000e-12
load_r_ac = 1.0950000000e+02
node_c = 2.9000000000e-12
"""


def test_load_comes_from_the_drop_and_the_ac_run():
    load = model.load_parameters(STEPS_LOG)
    assert load["r_load"] == pytest.approx(109.5)
    assert load["c_load"] == pytest.approx(2.25e-12)
    assert load["node_c"] == pytest.approx(2.9e-12)


@pytest.mark.parametrize("garble", [
    ("load_c = 2.2500000000e-12\n", ""),
    ("load_c = 2.2500000000e-12", "load_c = nan"),
    ("load_c = 2.2500000000e-12", "load_c = 2.25e-12pF"),
    ("load_current = 1.2500000000e-03", "load_current = -1.25e-03"),
])
def test_load_refuses_a_missing_or_garbled_figure(garble):
    with pytest.raises(MeasurementError):
        model.load_parameters(STEPS_LOG.replace(*garble))


def test_dc_parameters_take_current_and_slope():
    current = ideal_currents()
    conductance = 1e-9 * 2.0 ** np.arange(model.BITS)
    sides, units = model.read_currents(dc_log(current, conductance))
    measured, slope = model.dc_parameters(sides)
    assert np.allclose(measured, current, rtol=1e-6)
    assert np.allclose(slope, conductance, rtol=1e-4)
    assert len(units[9]) == 512


def test_dc_log_with_a_garbled_current_is_refused():
    text = dc_log(ideal_currents()).replace("current_p_low_p7 = ", "current_p_low_p7 = x")
    with pytest.raises(MeasurementError, match="current_p_low_p7"):
        model.read_currents(text)


def test_dc_log_without_units_is_refused():
    with pytest.raises(MeasurementError, match="unit currents"):
        model.read_currents(dc_log(ideal_currents(), units=False))


def test_dc_log_missing_a_current_is_refused():
    text = "\n".join(line for line in dc_log(ideal_currents()).splitlines() if not line.startswith("current_n_low_n4 "))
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
    levels = model.static_levels(current, conductance, 1.8, LOAD["r_load"])
    for index in range(2, len(sequence) - 1, 2):
        settled = np.interp(model.edge(index) + 0.95 * model.PERIOD, time, vdiff)
        assert settled == pytest.approx(levels[sequence[index]], abs=1e-7)


def test_model_turns_a_late_major_bit_into_spurs(image, tmp_path):
    timing = ideal_timing()
    timing["delay"][9] += 20e-12
    sfdr_db, _ = model.tone_sfdr(image, write(tmp_path, timing=timing), tmp_path)
    assert sfdr_db < 69


def test_model_turns_the_imbalance_term_into_spurs(image, tmp_path):
    timing = ideal_timing(slope=300e-12)  # s/V, 39 ps at either end of the swing
    sfdr_db, _ = model.tone_sfdr(image, write(tmp_path, timing=timing), tmp_path)
    assert sfdr_db < 66


def crossing(time, vdiff, start, low, high):
    after = time >= start
    t, v = time[after], vdiff[after]
    ratio = (v - low) / (high - low)
    j = int(np.flatnonzero(ratio >= 0.5)[0])
    return t[j - 1] + (0.5 - ratio[j - 1]) / (ratio[j] - ratio[j - 1]) * (t[j] - t[j - 1])


def test_model_moves_the_delay_with_direction_times_imbalance(image, tmp_path):
    # bit 9 turns on from code 0 (direction +1, vdiff -swing) and off from 512 (vdiff near 0)
    slope = 1e-9
    path = write(tmp_path, timing=ideal_timing(slope=slope))
    sequence = [0, 0, 512, 512, 0, 0]
    time, vdiff = model.play(image, path, sequence, 1, len(sequence) - 2, tmp_path)
    levels = model.static_levels(ideal_currents(), np.zeros(model.BITS), 1.8, LOAD["r_load"])
    rising = crossing(time, vdiff, model.edge(2), levels[0], levels[512]) - model.edge(2)
    falling = crossing(time, vdiff, model.edge(4), levels[512], levels[0]) - model.edge(4)
    assert falling - rising == pytest.approx(slope * (levels[512] - levels[0]), abs=3e-12)


def test_model_refuses_incomplete_parameters(image, tmp_path):
    path = write(tmp_path)
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("delay_slope 7")) + "\n")
    with pytest.raises(MeasurementError, match="every parameter"):
        model.tone_sfdr(image, path, tmp_path)


def test_model_refuses_parameters_without_the_load(image, tmp_path):
    path = write(tmp_path)
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("c_load")) + "\n")
    with pytest.raises(MeasurementError, match="every parameter"):
        model.tone_sfdr(image, path, tmp_path)
    with pytest.raises(MeasurementError, match="c_load"):
        model.parameter_arrays(model.read_parameters(path))


def test_model_refuses_a_delay_that_turns_negative(image, tmp_path):
    timing = ideal_timing(slope=3e-9)  # 390 ps at either end of the swing, against 300 ps
    with pytest.raises(MeasurementError, match="negative"):
        model.tone_sfdr(image, write(tmp_path, timing=timing), tmp_path)


def test_model_refuses_a_time_constant_that_is_not_positive(image, tmp_path):
    timing = ideal_timing(fall=0.0)
    with pytest.raises(MeasurementError, match="positive"):
        model.tone_sfdr(image, write(tmp_path, timing=timing), tmp_path)


def test_model_scales_its_levels_with_the_measured_load(image, tmp_path):
    sequence = [0, 0, 1023, 1023]
    for r_load in (95.1, 109.5):
        path = write(tmp_path, load=LOAD | {"r_load": r_load})
        time, vdiff = model.play(image, path, sequence, 1, 2, tmp_path)
        settled = np.interp(model.edge(2) + 0.95 * model.PERIOD, time, vdiff)
        assert settled == pytest.approx(r_load * np.sum(ideal_currents()), rel=1e-6)


def test_static_levels_of_an_ideal_dac_are_linear():
    levels = model.static_levels(ideal_currents(), np.zeros(model.BITS), 1.8, LOAD["r_load"])
    assert np.allclose(np.diff(levels), 2 * LOAD["r_load"] * LSB_CURRENT, rtol=1e-9)
    assert levels[0] == pytest.approx(-LOAD["r_load"] * np.sum(ideal_currents()), rel=1e-9)


def test_static_levels_follow_a_reversed_bit():
    current = ideal_currents()
    current[0] = -current[0]
    levels = model.static_levels(current, np.zeros(model.BITS), 1.8, LOAD["r_load"])
    assert levels[1] < levels[0]
    assert math.isclose(levels[2] - levels[0], 2 * LOAD["r_load"] * 2 * LSB_CURRENT, rel_tol=1e-9)


@pytest.mark.parametrize("tau_ps", [333.1, 560, 613])
def test_model_follows_every_code_when_settling_ends_near_an_edge(image, tmp_path, tau_ps):
    # slow bits whose settling ends close to the next edge must still take that edge
    path = write(tmp_path, timing=ideal_timing(delay=0.0, rise=tau_ps * 1e-12, fall=tau_ps * 1e-12))
    generator = np.random.default_rng(int(tau_ps))
    sequence = [0, 0] + [int(code) for code in generator.integers(0, 1024, 40)]
    time, vdiff = model.play(image, path, sequence, 1, len(sequence) - 2, tmp_path)
    levels = model.static_levels(ideal_currents(), np.zeros(model.BITS), 1.8, LOAD["r_load"])
    for index in range(2, len(sequence) - 1):
        settled = np.interp(model.edge(index) + 0.999 * model.PERIOD, time, vdiff)
        assert settled == pytest.approx(levels[sequence[index]], abs=2e-3), f"code {sequence[index]} at edge {index}"
