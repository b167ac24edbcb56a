import numpy as np
import pytest

from tubsteer import codes, switching
from tubsteer.waveform import MeasurementError

T0 = 10e-9
PERIOD = 10e-9
SUPPLY = 1.8
THRESHOLD = 1.3
RAMP = 100e-12


def ramp_record(time, changes, start_level, delay):
    """A rail-to-rail signal that ramps at each change, delay after the launching edge."""
    values = np.full(time.size, SUPPLY * start_level)
    level = start_level
    for clock, new in changes:
        begin = T0 + clock * PERIOD + delay
        shape = np.clip((time - begin) / RAMP, 0, 1)
        values = np.where(time >= begin, SUPPLY * (level + (new - level) * shape), values)
        level = new
    return values


def cells_record(lead=20e-12, lag=300e-12, skews=None, code_list=None):
    code_list = code_list or codes.midscale_codes()
    time = np.linspace(0, T0 + len(code_list) * PERIOD, 200001)
    gate_delay = 0.5e-9
    # the gate crosses THRESHOLD this long after it starts to move
    rise_cross = RAMP * THRESHOLD / SUPPLY
    fall_cross = RAMP * (1 - THRESHOLD / SUPPLY)
    cells, currents = {}, {}
    for index, name in enumerate(codes.SOURCES):
        levels = [codes.source_levels(code)[index] for code in code_list]
        changes = [(clock, levels[clock]) for clock in range(1, len(levels)) if levels[clock] != levels[clock - 1]]
        inverse = [(clock, 1 - level) for clock, level in changes]
        # replacement: the inverter output falls through half supply lead before the turn-on
        # lift: it rises through half supply lag after the turn-off
        dp = ramp_record(time, changes, levels[0], gate_delay)
        dn = ramp_record(time, inverse, 1 - levels[0], gate_delay)
        half = RAMP / 2
        rp_changes_on = [(clock, level) for clock, level in inverse]
        rp = np.full(time.size, SUPPLY * (1 - levels[0]))
        rn = np.full(time.size, SUPPLY * levels[0])
        for clock, level in changes:
            edge = T0 + clock * PERIOD + gate_delay
            if level == 1:
                rp = ramp_record_at(time, rp, edge + rise_cross - lead - half, 0)
                rn = ramp_record_at(time, rn, edge + fall_cross + lag - half, 1)
            else:
                rp = ramp_record_at(time, rp, edge + fall_cross + lag - half, 1)
                rn = ramp_record_at(time, rn, edge + rise_cross - lead - half, 0)
        cells[name] = {"dp": dp, "dn": dn, "rp": rp, "rn": rn}
        skew = (skews or {}).get(name, 0.0)
        current = np.full(time.size, 1e-6 * levels[0])
        for clock, level in changes:
            begin = T0 + clock * PERIOD + 0.6e-9 + skew
            shape = np.clip((time - begin) / RAMP, 0, 1)
            current = np.where(time >= begin, 1e-6 * ((1 - level) + (2 * level - 1) * shape), current)
        currents[name] = current
    thresholds = {name: THRESHOLD for name in codes.SOURCES}
    return time, cells, currents, thresholds, code_list


def ramp_record_at(time, values, begin, new):
    old = values.copy()
    shape = np.clip((time - begin) / RAMP, 0, 1)
    moved = old + (SUPPLY * new - old) * shape
    return np.where(time >= begin, moved, old)


def test_cell_edges_read_the_lead_lag_and_skew():
    time, cells, currents, thresholds, code_list = cells_record(skews={"b0": 7e-12, "t3": -3e-12})
    figures = switching.figures(time, cells, currents, thresholds, code_list, T0, PERIOD, SUPPLY)
    assert figures["replace_lead_ps"] == pytest.approx(20, abs=0.5)
    assert figures["lift_lag_ps"] == pytest.approx(300, abs=0.5)
    assert figures["skew_ps"] == pytest.approx(7, abs=0.2)
    assert figures["skew_ps_t3"] == pytest.approx(-3, abs=0.2)
    assert figures["skew_ps_t7"] == 0


def test_skew_is_the_charge_instant_not_the_first_half_crossing():
    # b2's current jumps past its half level and back in a doublet of no net charge
    # 0.6 ns after the edge, while its step arrives 300 ps later than every other cell's
    time, cells, currents, thresholds, code_list = cells_record(skews={"b2": 300e-12})
    index = codes.SOURCES.index("b2")
    levels = [codes.source_levels(code)[index] for code in code_list]
    for clock in range(1, len(levels)):
        if levels[clock] == levels[clock - 1]:
            continue
        begin = T0 + clock * PERIOD + 0.6e-9
        sign = 1 if levels[clock] > levels[clock - 1] else -1
        doublet = np.interp(time, [begin, begin + 10e-12, begin + 30e-12, begin + 50e-12, begin + 70e-12, begin + 80e-12],
                            [0, 0.8e-6, 0.8e-6, -0.8e-6, -0.8e-6, 0])
        currents["b2"] = currents["b2"] + sign * doublet
    figures = switching.figures(time, cells, currents, thresholds, code_list, T0, PERIOD, SUPPLY)
    assert figures["skew_ps_b2"] == pytest.approx(300, abs=1)
    assert figures["skew_ps"] == pytest.approx(300, abs=1)


def test_a_late_replacement_reads_negative():
    time, cells, currents, thresholds, code_list = cells_record(lead=-15e-12)
    figures = switching.figures(time, cells, currents, thresholds, code_list, T0, PERIOD, SUPPLY)
    assert figures["replace_lead_ps"] == pytest.approx(-15, abs=0.5)


@pytest.mark.parametrize("late", ["b2", "t11"])
def test_skew_picks_the_worst_cell_of_either_sign(late):
    time, cells, currents, thresholds, code_list = cells_record(skews={late: -9e-12, "b4": 4e-12})
    figures = switching.figures(time, cells, currents, thresholds, code_list, T0, PERIOD, SUPPLY)
    assert figures["skew_ps"] == pytest.approx(9, abs=0.2)


def test_swapped_gates_fail():
    time, cells, currents, thresholds, code_list = cells_record()
    cells["b3"]["dp"], cells["b3"]["dn"] = cells["b3"]["dn"], cells["b3"]["dp"]
    with pytest.raises(MeasurementError):
        switching.figures(time, cells, currents, thresholds, code_list, T0, PERIOD, SUPPLY)


def test_missing_cell_and_record_without_full_swing_fail():
    time, cells, currents, thresholds, code_list = cells_record()
    del cells["t9"]
    with pytest.raises(MeasurementError):
        switching.figures(time, cells, currents, thresholds, code_list, T0, PERIOD, SUPPLY)
    with pytest.raises(MeasurementError):
        switching.full_swing_clocks([0, 511, 512, 511])


def test_latency_is_taken_from_the_host_edge():
    code_list = codes.midscale_codes()
    time = np.linspace(0, T0 + len(code_list) * PERIOD, 100001)
    vdiff = np.zeros(time.size)
    level = 0.0
    for clock in range(1, len(code_list)):
        begin = T0 + clock * PERIOD + 0.7e-9
        new = (code_list[clock] - 511.5) * 1e-3
        vdiff = np.where(time >= begin, level + (new - level) * np.clip((time - begin) / 0.2e-9, 0, 1), vdiff)
        level = new
    found = switching.latency(time, vdiff, code_list, T0 - PERIOD / 2, T0, PERIOD)
    assert found == pytest.approx(PERIOD / 2 + 0.8e-9, abs=2e-12)


@pytest.mark.parametrize("name", ["midscale", "midscale_duty45"])
def test_settling_counts_from_the_launching_edge(name):
    # a glitch of ten LSB starts 0.5 ns after each falling edge of clk and is gone 0.4 ns later,
    # so settling from the launching edge reads under 1 ns whatever the duty cycle; from the
    # rising edge it would read 4.5 to 5 ns more
    from tubsteer import measure, stimulus
    record = stimulus.load(stimulus.Path(__file__).resolve().parent.parent / "benches" / "stimulus" / f"{name}.json")
    t0, period = record["t0_ns"] * 1e-9, record["period_ns"] * 1e-9
    code_list = record["codes"]
    lsb = 0.2444e-3
    time = np.linspace(0, t0 + len(code_list) * period, 50001)
    vdiff = np.full(time.size, (code_list[0] - 511.5) * 2 * lsb)
    level = vdiff[0]
    for clock in range(1, len(code_list)):
        begin = t0 + clock * period + 0.5e-9
        new = (code_list[clock] - 511.5) * 2 * lsb
        peak = level + 20 * lsb
        shape = np.interp(time, [begin, begin + 0.1e-9, begin + 0.4e-9], [level, peak, new])
        vdiff = np.where(time >= begin, shape, vdiff)
        level = new
    settle, _ = measure.midscale(time, vdiff, code_list, t0, period)
    assert 0.8 < settle < 0.9
