import math

import numpy as np
import pytest

from tubsteer import codes, model, netlist
from tubsteer.waveform import MeasurementError

LSB_CURRENT = 1.25e-3 / 1023
LOAD = {"supply": 1.8, "r_load": 104.0, "c_load": 2.1e-12}
SWING = LOAD["r_load"] * 1.25e-3
LAUNCH = 10e-9
PERIOD = 10e-9


def ideal_timing(delay=300e-12, rise=60e-12, fall=60e-12, slope=0.0):
    ones = np.ones(model.COUNT)
    return {"delay": delay * ones, "delay_slope": slope * ones, "rise": rise * ones, "fall": fall * ones}


def ideal_currents():
    return LSB_CURRENT * model.WEIGHTS.astype(float)


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return model.compile_model(tmp_path_factory.mktemp("image"))


def write(folder, current=None, conductance=None, timing=None, load=LOAD):
    path = folder / "parameters.txt"
    current = ideal_currents() if current is None else current
    conductance = np.zeros(model.COUNT) if conductance is None else conductance
    model.write_parameters(path, current, conductance, timing or ideal_timing(), load)
    return path


def index(name):
    return model.CELLS.index(name)


# the step record

def test_step_record_switches_every_source_alone_both_ways():
    sequence = codes.step_codes()
    transitions = model.lone_transitions(sequence)
    for position in model.UNARY:
        k = position
        edges = [(sequence[edge - 1], sequence[edge]) for edge, _ in transitions[position]]
        assert edges == [(64 * k, 64 * (k + 1)), (64 * (k + 1), 64 * k), (64 * k, 64 * (k + 1))]
    for position in model.BINARY:
        weight = int(model.WEIGHTS[position])
        edges = {(sequence[edge - 1], sequence[edge]) for edge, _ in transitions[position]}
        assert edges == {(0, weight), (weight, 0), (1023, 1023 - weight), (1023 - weight, 1023)}


def test_unary_turn_on_is_taken_after_a_turn_off():
    # a turn-on soon after a turn-off is slower than one in a climb of turn-ons alone
    sequence = codes.step_codes()
    for position, edges in model.lone_transitions(sequence).items():
        if position not in model.UNARY:
            continue
        for edge, on in edges:
            recent = [sequence[index] - sequence[index - 1] for index in range(max(1, edge - 2), edge)]
            if on:
                assert min(recent) < 0


def test_step_record_stays_short():
    # the transient of the model bench grows with the record, about 7 CPU minutes a corner
    assert len(codes.step_codes()) <= 75
    assert codes.step_codes()[:2] == [0, 0]


def test_a_record_without_a_lone_step_is_refused():
    sequence = [code for code in codes.step_codes() if code != 448]
    with pytest.raises(MeasurementError, match="source t6"):
        model.lone_transitions(sequence)


# timing fit on the channel currents

def steps_table(delay, rise, fall, step_codes=None, slope=None, tail=0.0, spike=0.0):
    """Channel currents of the step record: delay + slope direction imbalance, then an exponential.

    tail adds that share of the step as a slow 1 ns exponential from the same instant, and
    spike a 10 ps pulse of that height at the switching instant.
    """
    step_codes = codes.step_codes() if step_codes is None else step_codes
    time = np.linspace(0, LAUNCH + len(step_codes) * PERIOD, 300001)
    table = {"time": time}
    slope = np.zeros(model.COUNT) if slope is None else slope
    levels = [SWING * (2 * code / codes.FULL_SCALE - 1) for code in step_codes]
    for position, name in enumerate(model.CELLS):
        share = np.zeros_like(time) + model.ON[step_codes[0], position]
        for edge in range(1, len(step_codes)):
            old, new = model.ON[step_codes[edge - 1], position], model.ON[step_codes[edge], position]
            if old == new:
                continue
            direction = 1 if new else -1
            start = LAUNCH + edge * PERIOD + delay[position] + slope[position] * direction * levels[edge - 1]
            tau = rise[position] if new else fall[position]
            after = time > start
            elapsed = time[after] - start
            fast = 1 - np.exp(-elapsed / tau)
            slow = 1 - np.exp(-elapsed / 1e-9)
            pulse = spike * (elapsed < 10e-12)
            share[after] = old + (new - old) * ((1 - tail) * fast + tail * slow + pulse)
        current = LSB_CURRENT * model.WEIGHTS[position]
        table[f"channel_{name}"] = current * share - current * (1 - share)
    return table


def fit(table):
    return model.timing_parameters(table, ideal_currents(), np.zeros(model.COUNT), LOAD, codes.step_codes(), LAUNCH, PERIOD)


def test_timing_fit_recovers_delay_and_time_constants():
    # the unary sources share the difference of their time constants, and only that
    delay = np.linspace(200e-12, 400e-12, model.COUNT)
    rise = np.linspace(50e-12, 150e-12, model.COUNT)
    fall = np.linspace(80e-12, 120e-12, model.COUNT)[::-1]
    fall[model.UNARY] = rise[model.UNARY] + 15e-12
    result = fit(steps_table(delay, rise, fall))
    assert np.allclose(result["delay"], delay, atol=1.5e-12)
    assert np.allclose(result["rise"], rise, atol=1.5e-12)
    assert np.allclose(result["fall"], fall, atol=1.5e-12)
    assert np.allclose(result["delay_slope"], 0, atol=2e-11)
    assert np.all(result["polarity"] == 1)
    assert np.all(result["area_residual"] < 0.2e-12)
    assert np.all(result["waveform_residual"] < 0.01)


def test_timing_fit_shares_the_unary_slope_and_keeps_each_binary_slope():
    delay = np.full(model.COUNT, 250e-12)
    rise = np.full(model.COUNT, 100e-12)
    fall = np.full(model.COUNT, 140e-12)
    slope = np.linspace(-300e-12, 300e-12, model.COUNT)  # s/V, up to 39 ps at either end
    slope[model.UNARY] = 150e-12
    result = fit(steps_table(delay, rise, fall, slope=slope))
    assert np.allclose(result["delay_slope"], slope, atol=8e-12)
    assert np.allclose(result["delay"], delay, atol=1.5e-12)
    assert np.allclose(result["rise"], rise, atol=1.5e-12)
    assert np.allclose(result["fall"], fall, atol=1.5e-12)
    assert np.all(result["area_residual"] < 0.3e-12)


def test_timing_fit_gives_each_unary_source_its_own_delay_and_time_constants():
    delay = np.full(model.COUNT, 300e-12)
    delay[index("t3")] += 12e-12
    delay[index("t11")] -= 7e-12
    ones = np.ones(model.COUNT)
    rise = 90e-12 * ones
    rise[index("t5")] = 180e-12
    result = fit(steps_table(delay, rise, rise + 20e-12))
    assert result["delay"][index("t3")] - result["delay"][index("t0")] == pytest.approx(12e-12, abs=1e-12)
    assert result["delay"][index("t11")] - result["delay"][index("t0")] == pytest.approx(-7e-12, abs=1e-12)
    assert np.allclose(result["rise"][model.UNARY], rise[model.UNARY], atol=1.5e-12)
    assert np.allclose(result["fall"][model.UNARY], rise[model.UNARY] + 20e-12, atol=1.5e-12)


def test_timing_fit_keeps_the_charge_of_a_slow_tail_without_clipping_the_delay():
    # a 1 ns tail raises the area and not the 50 % time; the delay must stay near the instant
    ones = np.ones(model.COUNT)
    result = fit(steps_table(300e-12 * ones, 150e-12 * ones, 150e-12 * ones, tail=0.05, spike=1.0))
    area = 300e-12 + 0.95 * 150e-12 + 0.05 * 1e-9 - 1.0 * 10e-12
    assert np.all(result["delay"] > 200e-12) and np.all(result["delay"] < 320e-12)
    assert np.allclose(result["delay"] + result["rise"], area, atol=2e-12)
    assert np.all(result["waveform_residual"] > 0.005)


def test_timing_fit_prints_the_residual_of_a_form_it_cannot_follow():
    ones = np.ones(model.COUNT)
    table = steps_table(300e-12 * ones, 60e-12 * ones, 60e-12 * ones)
    late = steps_table(360e-12 * ones, 60e-12 * ones, 60e-12 * ones)
    # b4 turns on 60 ps late from code 0 alone, which no delay slope reproduces
    edge = codes.step_codes().index(16)
    window = table["time"] < LAUNCH + (edge + 1) * PERIOD
    table["channel_b4"] = np.where(window, late["channel_b4"], table["channel_b4"])
    result = fit(table)
    assert result["area_residual"][index("b4")] == pytest.approx(15e-12, abs=2e-12)
    assert result["area_residual"][index("b3")] < 0.2e-12


def test_timing_fit_finds_a_cell_wired_the_other_way_round():
    ones = np.ones(model.COUNT)
    table = steps_table(300e-12 * ones, 60e-12 * ones, 60e-12 * ones)
    table["channel_b3"] = -table["channel_b3"]
    table["channel_t9"] = -table["channel_t9"]
    result = fit(table)
    assert result["polarity"][index("b3")] == -1
    assert result["polarity"][index("t9")] == -1
    assert np.sum(result["polarity"]) == model.COUNT - 4


def test_timing_fit_refuses_a_cell_that_never_moves():
    ones = np.ones(model.COUNT)
    table = steps_table(300e-12 * ones, 60e-12 * ones, 60e-12 * ones)
    table["channel_t5"] = np.zeros_like(table["time"])
    with pytest.raises(MeasurementError, match="source t5.*does not move"):
        fit(table)


def test_steps_control_saves_every_channel_and_runs_to_the_stop():
    text = model.steps_control(590e-9)
    for name in model.CELLS:
        assert f"let channel_{name} = @m.xdut.xswitch_{name}.xcasp.msky130_fd_pr__nfet_01v8[id]" in text
        assert f"i(v.xdut.vmeter_n_{name})" in text and f"i(v.xdut.vmeter_p_{name})" in text
    assert text.count("ac lin 1 100meg 100meg") == 2
    assert text.index("alter iloadp acmag = 1") < text.index("print node_c_p")
    assert "tran 1n 590.0000n" in text
    assert text.rstrip().endswith(".end")


# currents from the DC log

def dc_log(current, conductance=None, units=True, r_load=LOAD["r_load"]):
    conductance = np.zeros(model.COUNT) if conductance is None else conductance
    lines = ["vbn_op = 8.3111902391e-01", f"hold_n = {model.HALF_SWING / r_load - model.COUNT * 1e-15:.10e}"]
    for tag, level in (("p_mid", 0), ("p_low", -1), ("p_high", 1), ("n_mid", 0), ("n_low", -1), ("n_high", 1)):
        on = tag[0]
        for position, name in enumerate(model.CELLS):
            value = current[position] + conductance[position] * level * model.HALF_SWING
            for side in ("p", "n"):
                lines.append(f"current_{tag}_{side}_{name} = {value if side == on else 1e-15:.10e}")
    if units:
        for side in ("p", "n"):
            for position, name in enumerate(model.CELLS):
                for unit in range(model.WEIGHTS[position]):
                    lines.append(f"unit_{side}_{name}_{unit} = {LSB_CURRENT:.10e}")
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
node_c_n = 2.9000000000e-12
outside_c_n = 2.2500000000e-12
node_c_p = 2.8000000000e-12
outside_c_p = 2.2300000000e-12
"""


def test_load_is_the_drop_and_the_whole_node():
    load = model.load_parameters(STEPS_LOG)
    assert load["r_load"] == pytest.approx(109.5)
    assert load["c_load"] == pytest.approx(2.85e-12)
    assert load["outside_c"] == pytest.approx(2.24e-12)


@pytest.mark.parametrize("garble", [
    ("node_c_p = 2.8000000000e-12\n", ""),
    ("node_c_n = 2.9000000000e-12", "node_c_n = nan"),
    ("node_c_n = 2.9000000000e-12", "node_c_n = 2.9e-12pF"),
    ("load_current = 1.2500000000e-03", "load_current = -1.25e-03"),
])
def test_load_refuses_a_missing_or_garbled_figure(garble):
    with pytest.raises(MeasurementError):
        model.load_parameters(STEPS_LOG.replace(*garble))


def test_dc_parameters_take_current_and_slope():
    current = ideal_currents()
    conductance = 1e-9 * model.WEIGHTS
    sides, units = model.read_currents(dc_log(current, conductance))
    measured, slope = model.dc_parameters(sides)
    assert np.allclose(measured, current, rtol=1e-6)
    assert np.allclose(slope, conductance, rtol=1e-4)
    assert len(units["t14"]) == 64
    assert len(units["b5"]) == 32


def test_dc_log_with_a_garbled_current_is_refused():
    text = dc_log(ideal_currents()).replace("current_p_low_p_t7 = ", "current_p_low_p_t7 = x")
    with pytest.raises(MeasurementError, match="current_p_low_p_t7"):
        model.read_currents(text)


def test_dc_log_without_units_is_refused():
    with pytest.raises(MeasurementError, match="unit currents"):
        model.read_currents(dc_log(ideal_currents(), units=False))


def test_dc_log_missing_a_current_is_refused():
    text = "\n".join(line for line in dc_log(ideal_currents()).splitlines() if not line.startswith("current_n_low_n_b4 "))
    with pytest.raises(MeasurementError, match="n_low"):
        model.read_currents(text)


def test_current_prints_read_every_cascode_and_unit():
    units = {name: [f"x{name}_{unit}" for unit in range(weight)] for name, weight in zip(model.CELLS, model.WEIGHTS)}
    text = model.current_prints(units, 1.8)
    assert text.splitlines().count("op") == 6
    assert "let current_n_high_n_b5 = @m.xswitch_b5.xcasn.msky130_fd_pr__nfet_01v8[id]" in text
    assert "let unit_p_t14_63 = @m.xarray.xt14_63.msky130_fd_pr__nfet_01v8[id]" in text
    assert text.count("let unit_") == 2 * 1023


ARRAY_PORTS = "vss vbn " + " ".join(f"u{k}" for k in range(15)) + " " + " ".join(f"b{j}" for j in range(6)) + " rep"


def flat_array():
    lines = [f".subckt tubsteer_array {ARRAY_PORTS}"]
    count = 0
    for position, name in enumerate(model.CELLS):
        net = "u" + name[1:] if name.startswith("t") else name
        for _ in range(model.WEIGHTS[position]):
            lines.append(f"X{count} {net} vbn vss vss sky130_fd_pr__nfet_01v8 ad=0.638 w=2.2 l=18")
            count += 1
    for _ in range(32):
        lines.append(f"X{count} rep vbn vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=18")
        count += 1
    lines.append(".ends")
    return lines


def test_array_units_come_from_the_drains_of_a_flat_extraction():
    lines = flat_array()
    units = model.array_units("\n".join(lines))
    assert [len(units[name]) for name in model.CELLS] == list(model.WEIGHTS)
    assert units["b0"] == ["x960"]
    lines.insert(3, "X9999 u0 vbn vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=18")
    with pytest.raises(MeasurementError, match="source t0 has 65 units"):
        model.array_units("\n".join(lines))


def test_array_units_follow_the_hierarchy_of_the_schematic():
    lines = [".subckt tubsteer_array_cell0 vss vbn drain",
             "xcs drain vbn vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=18 nf=1 $ one unit", ".ends tubsteer_array_cell0"]
    for level in range(1, 7):
        lines += [f".subckt tubsteer_array_cell{level} vss vbn drain",
                  f"xa vss vbn drain tubsteer_array_cell{level - 1}",
                  f"xb vss vbn drain tubsteer_array_cell{level - 1}", f".ends tubsteer_array_cell{level}"]
    lines += [f".subckt tubsteer_array {ARRAY_PORTS}"]
    lines += [f"xu{k} vss vbn u{k} tubsteer_array_cell6" for k in range(15)]
    for j in range(6):
        lines += [f"xb{j} vss vbn b{j}", f"+ tubsteer_array_cell{j}"]
    lines += ["xrep vss vbn rep tubsteer_array_cell5", ".ends tubsteer_array"]
    units = model.array_units("\n".join(lines))
    assert [len(units[name]) for name in model.CELLS] == list(model.WEIGHTS)
    assert units["b1"] == ["xb1.xa.xcs", "xb1.xb.xcs"]
    assert units["t2"][0] == "xu2.xa.xa.xa.xa.xa.xa.xcs"


def test_array_units_refuse_a_netlist_without_the_array():
    with pytest.raises(MeasurementError, match="no tubsteer_array"):
        model.array_units(".subckt other a b\n.ends\n")


def test_metered_variant_meters_every_switch_output():
    text = netlist.metered()
    for name in model.CELLS:
        assert f"vmeter_p_{name} outp outp_{name} 0" in text
        assert f"vmeter_n_{name} outn outn_{name} 0" in text
    assert ".subckt tubsteer_metered" in text


def test_nocrr_variant_removes_every_crr_capacitor():
    text = netlist.nocrr()
    assert ".subckt tubsteer_core_nocrr" in text
    assert text.count("tubsteer_switch_nocrr weight=") == model.COUNT
    assert "xcap" not in text.lower()
    metered = netlist.metered(crr=False)
    assert ".subckt tubsteer_switch_nocrr" in metered and "vmeter_n_b5 outn outn_b5 0" in metered


# the model in Icarus

def test_ideal_model_reads_the_ideal_held_record(image, tmp_path):
    sfdr_db, record = model.tone_sfdr(image, write(tmp_path), tmp_path)
    assert sfdr_db == pytest.approx(70.23, abs=0.02)
    spur_dbc, _ = model.tone_error_spur(record)
    assert spur_dbc < -90


def test_model_settles_to_its_static_levels(image, tmp_path):
    current = ideal_currents() * (1 + 0.01 * np.sin(np.arange(model.COUNT)))
    conductance = 2e-9 * model.WEIGHTS
    path = write(tmp_path, current, conductance)
    sequence = [0, 0, 1023, 1023, 511, 511, 512, 512, 341, 341, 960, 960, 63, 63]
    time, vdiff = model.play(image, path, sequence, 1, len(sequence) - 2, tmp_path)
    levels = model.static_levels(current, conductance, 1.8, LOAD["r_load"])
    for edge in range(2, len(sequence) - 1, 2):
        settled = np.interp(LAUNCH + edge * PERIOD + 0.95 * PERIOD, time, vdiff)
        assert settled == pytest.approx(levels[sequence[edge]], abs=1e-7)


def test_model_turns_a_late_unary_source_into_spurs(image, tmp_path):
    timing = ideal_timing()
    timing["delay"][index("t7")] += 40e-12
    # quantization still sets SFDR, so only the error spur shows the late source
    _, record = model.tone_sfdr(image, write(tmp_path, timing=timing), tmp_path)
    spur_dbc, _ = model.tone_error_spur(record)
    assert -82 < spur_dbc < -77


def test_model_turns_the_imbalance_term_into_spurs(image, tmp_path):
    timing = ideal_timing(slope=300e-12)  # s/V, 39 ps at either end of the swing
    sfdr_db, record = model.tone_sfdr(image, write(tmp_path, timing=timing), tmp_path)
    assert sfdr_db < 68
    spur_dbc, spur_bin = model.tone_error_spur(record)
    assert spur_bin == 21 and spur_dbc > -70


def crossing(time, vdiff, start, low, high):
    after = time >= start
    t, v = time[after], vdiff[after]
    ratio = (v - low) / (high - low)
    j = int(np.flatnonzero(ratio >= 0.5)[0])
    return t[j - 1] + (0.5 - ratio[j - 1]) / (ratio[j] - ratio[j - 1]) * (t[j] - t[j - 1])


def test_model_moves_the_delay_with_direction_times_imbalance(image, tmp_path):
    # t0 turns on from code 0 (direction +1, vdiff -swing) and off from 64 (vdiff near -7/8 swing)
    slope = 1e-9
    path = write(tmp_path, timing=ideal_timing(slope=slope))
    sequence = [0, 0, 64, 64, 0, 0]
    time, vdiff = model.play(image, path, sequence, 1, len(sequence) - 2, tmp_path)
    levels = model.static_levels(ideal_currents(), np.zeros(model.COUNT), 1.8, LOAD["r_load"])
    rising = crossing(time, vdiff, LAUNCH + 2 * PERIOD, levels[0], levels[64]) - LAUNCH - 2 * PERIOD
    falling = crossing(time, vdiff, LAUNCH + 4 * PERIOD, levels[64], levels[0]) - LAUNCH - 4 * PERIOD
    assert falling - rising == pytest.approx(slope * (-levels[64] - levels[0]), abs=3e-12)


def test_model_takes_the_word_at_the_falling_edge(image, tmp_path):
    path = write(tmp_path, timing=ideal_timing(delay=0.0, rise=5e-12, fall=5e-12))
    sequence = [0, 0, 1023, 1023]
    time, vdiff = model.play(image, path, sequence, 1, 2, tmp_path)
    levels = model.static_levels(ideal_currents(), np.zeros(model.COUNT), 1.8, LOAD["r_load"])
    moved = crossing(time, vdiff, model.FIRST_EDGE + 2 * PERIOD, levels[0], levels[1023])
    assert moved - (model.LAUNCH + 2 * PERIOD) == pytest.approx(LOAD["r_load"] * LOAD["c_load"] * math.log(2), abs=10e-12)


def test_model_refuses_incomplete_parameters(image, tmp_path):
    path = write(tmp_path)
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("delay_slope 17")) + "\n")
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
        settled = np.interp(LAUNCH + 2 * PERIOD + 0.95 * PERIOD, time, vdiff)
        assert settled == pytest.approx(r_load * np.sum(ideal_currents()), rel=1e-6)


def test_static_levels_of_an_ideal_dac_are_linear():
    levels = model.static_levels(ideal_currents(), np.zeros(model.COUNT), 1.8, LOAD["r_load"])
    assert np.allclose(np.diff(levels), 2 * LOAD["r_load"] * LSB_CURRENT, rtol=1e-9)
    assert levels[0] == pytest.approx(-LOAD["r_load"] * np.sum(ideal_currents()), rel=1e-9)


def test_static_levels_follow_a_reversed_cell():
    current = ideal_currents()
    current[index("b0")] = -current[index("b0")]
    levels = model.static_levels(current, np.zeros(model.COUNT), 1.8, LOAD["r_load"])
    assert levels[1] < levels[0]
    assert math.isclose(levels[2] - levels[0], 2 * LOAD["r_load"] * 2 * LSB_CURRENT, rel_tol=1e-9)


def test_static_levels_carry_a_weak_unary_source_from_its_code_on():
    current = ideal_currents()
    current[index("t4")] *= 0.99
    levels = model.static_levels(current, np.zeros(model.COUNT), 1.8, LOAD["r_load"])
    steps = np.diff(levels) / (2 * LOAD["r_load"] * LSB_CURRENT)
    assert steps[319] == pytest.approx(64 * 0.99 - 63, abs=1e-9)
    assert np.allclose(np.delete(steps, 319), 1, atol=1e-9)


@pytest.mark.parametrize("tau_ps", [333.1, 560, 613])
def test_model_follows_every_code_when_settling_ends_near_an_edge(image, tmp_path, tau_ps):
    # slow cells whose settling ends close to the next edge must still take that edge
    path = write(tmp_path, timing=ideal_timing(delay=0.0, rise=tau_ps * 1e-12, fall=tau_ps * 1e-12))
    generator = np.random.default_rng(int(tau_ps))
    sequence = [0, 0] + [int(code) for code in generator.integers(0, 1024, 40)]
    time, vdiff = model.play(image, path, sequence, 1, len(sequence) - 2, tmp_path)
    levels = model.static_levels(ideal_currents(), np.zeros(model.COUNT), 1.8, LOAD["r_load"])
    for edge in range(2, len(sequence) - 1):
        settled = np.interp(LAUNCH + edge * PERIOD + 0.999 * PERIOD, time, vdiff)
        assert settled == pytest.approx(levels[sequence[edge]], abs=2e-3), f"code {sequence[edge]} at edge {edge}"
