import numpy as np
import pytest

from tubsteer import characterise, timing
from tubsteer.waveform import MeasurementError

SUPPLY = 1.8
PERIOD = 10e-9
FIRST = 5e-9
RAMP = 50e-12


def ramps(breakpoints, time):
    """Piecewise-linear waveform from (instant, level) corners."""
    instants, levels = zip(*breakpoints)
    return np.interp(time, instants, levels)


def latch_record(events, delay=0.5e-9, polarity=1):
    """A clock, one data input and dp - dn of an ideal latch.

    events holds (offset, result) with the data alternating rising and falling, one event
    at every second clock edge; result says what the latch does at that edge.
    """
    clocks = 2 * len(events) + 2
    time = np.arange(0, FIRST + clocks * PERIOD, 5e-12)
    clock_points = [(0.0, 0.0)]
    for index in range(clocks):
        edge = FIRST + index * PERIOD
        clock_points += [(edge - RAMP / 2, 0.0), (edge + RAMP / 2, SUPPLY),
                         (edge + PERIOD / 2 - RAMP / 2, SUPPLY), (edge + PERIOD / 2 + RAMP / 2, 0.0)]

    data_points, output_points = [(0.0, 0.0)], [(0.0, -SUPPLY)]
    level = 0
    for number, (offset, result) in enumerate(events):
        edge = FIRST + (2 * number + 1) * PERIOD
        new = 1 - level
        middle = edge + offset
        data_points += [(middle - RAMP / 2, level * SUPPLY), (middle + RAMP / 2, new * SUPPLY)]
        held = {"new": new, "old": level, "none": 0.5}[result]
        old_out = (2 * level - 1) * SUPPLY
        new_out = (2 * held - 1) * SUPPLY
        output_points += [(edge + delay - RAMP / 2, old_out), (edge + delay + RAMP / 2, new_out)]
        reset = edge + PERIOD
        output_points += [(reset + delay - RAMP / 2, new_out), (reset + delay + RAMP / 2, (2 * new - 1) * SUPPLY)]
        level = new
    return time, ramps(clock_points, time), ramps(data_points, time), polarity * ramps(output_points, time)


def window_events(setup_rising, hold_rising, setup_falling, hold_falling, offsets):
    events = []
    for offset in offsets:
        for rising, setup, hold in ((True, setup_rising, hold_rising), (False, setup_falling, hold_falling)):
            picoseconds = round(offset * 1e12)
            result = "new" if picoseconds <= round(-setup * 1e12) else ("old" if picoseconds >= round(hold * 1e12) else "none")
            events.append((rising, offset, result))
    # the record alternates the data, so rising and falling events take turns
    rising = [(offset, result) for up, offset, result in events if up]
    falling = [(offset, result) for up, offset, result in events if not up]
    return [event for pair in zip(rising, falling) for event in pair]


OFFSETS = [step * 1e-11 for step in range(-40, 31)]


def measured(events):
    record = latch_record(events)
    return timing.setup_hold(timing.capture_events(*record, SUPPLY))


def test_setup_and_hold_of_a_known_window():
    setup, hold, sides = measured(window_events(0.12e-9, -0.05e-9, 0.12e-9, -0.05e-9, OFFSETS))
    assert setup == pytest.approx(0.12e-9, abs=1e-12)
    assert hold == pytest.approx(-0.05e-9, abs=1e-12)
    assert sides[True] == pytest.approx((0.12e-9, -0.05e-9), abs=1e-12)


@pytest.mark.parametrize("rising_first", [True, False])
def test_worst_of_rising_and_falling_data_in_both_orders(rising_first):
    slow, fast = (0.20e-9, 0.03e-9), (0.08e-9, -0.10e-9)
    first, second = (slow, fast) if rising_first else (fast, slow)
    setup, hold, sides = measured(window_events(first[0], first[1], second[0], second[1], OFFSETS))
    assert setup == pytest.approx(0.20e-9, abs=1e-12)
    assert hold == pytest.approx(0.03e-9, abs=1e-12)
    assert sides[rising_first] == pytest.approx(slow, abs=1e-12)


def test_clock_to_gate_delay_is_read():
    events = timing.capture_events(*latch_record(window_events(0.1e-9, 0, 0.1e-9, 0, OFFSETS), delay=0.47e-9), SUPPLY)
    delays = [delay for offset, _, result, delay in events if result == "new"]
    assert delays and all(delay == pytest.approx(0.47e-9, abs=2e-12) for delay in delays)


def test_swapped_outputs_fail():
    time, clock, data, output = latch_record(window_events(0.1e-9, 0, 0.1e-9, 0, OFFSETS))
    with pytest.raises(MeasurementError, match="old word"):
        timing.capture_events(time, clock, data, -output, SUPPLY)


def test_a_latch_taking_the_falling_clock_edge_fails():
    record = latch_record(window_events(0.1e-9, 0, 0.1e-9, 0, OFFSETS), delay=5.5e-9)
    with pytest.raises(MeasurementError, match="earliest"):
        timing.setup_hold(timing.capture_events(*record, SUPPLY))


def test_a_sweep_that_starts_inside_the_window_fails():
    with pytest.raises(MeasurementError, match="earliest"):
        measured(window_events(0.5e-9, 0, 0.1e-9, 0, OFFSETS))


def test_a_sweep_that_ends_inside_the_window_fails():
    with pytest.raises(MeasurementError, match="latest"):
        measured(window_events(0.1e-9, 0.4e-9, 0.1e-9, 0, OFFSETS))


def test_missing_sweep_record_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        characterise.latch_figures(tmp_path, "latch_sweep_duty50")


def test_garbled_sweep_record_fails(tmp_path):
    (tmp_path / "latch_sweep_duty50.txt").write_text("time clock supply\n0 0 1.8\n1e-9 nan 1.8\n")
    with pytest.raises(MeasurementError):
        characterise.latch_figures(tmp_path, "latch_sweep_duty50")


def step_record(delay, codes_high):
    time = np.arange(0, FIRST + 8 * PERIOD, 5e-12)
    clock_points, output_points = [(0.0, 0.0)], [(0.0, -0.125)]
    for index in range(8):
        edge = FIRST + index * PERIOD
        clock_points += [(edge - RAMP / 2, 0.0), (edge + RAMP / 2, SUPPLY),
                         (edge + PERIOD / 2 - RAMP / 2, SUPPLY), (edge + PERIOD / 2 + RAMP / 2, 0.0)]
        before = 0.125 if index > 0 and codes_high[index - 1] else -0.125
        after = 0.125 if codes_high[index] else -0.125
        output_points += [(edge + delay - 0.1e-9, before), (edge + delay + 0.1e-9, after)]
    return time, ramps(clock_points, time), ramps(output_points, time)


def test_latency_of_a_known_step():
    high = [False, True, False, True, False, True, False, False]
    delays = timing.step_delays(*step_record(0.9e-9, high), SUPPLY, [(1, True), (2, False), (3, True)])
    assert [rising for _, rising in delays] == [True, False, True]
    assert all(delay == pytest.approx(0.9e-9, abs=2e-12) for delay, _ in delays)


def test_latency_of_a_step_the_wrong_way_fails():
    high = [False, True, False, True, False, True, False, False]
    with pytest.raises(MeasurementError, match="wrong way"):
        timing.step_delays(*step_record(0.9e-9, high), SUPPLY, [(1, False)])


def test_compliance_of_a_known_knee():
    voltage = np.linspace(0.3, 2.0, 171)
    current = 1.25e-3 * np.minimum(1.0, 1.0 - 0.5 * (0.8 - voltage)) + 1e-9 * voltage
    low, reference = timing.compliance(voltage, current, 1.675, 1e-3)
    assert reference == pytest.approx(1.25e-3, rel=1e-5)
    assert low == pytest.approx(0.8, abs=0.011)


def test_compliance_that_holds_to_the_bottom_fails():
    voltage = np.linspace(0.3, 2.0, 18)
    with pytest.raises(MeasurementError, match="bottom"):
        timing.compliance(voltage, np.full(voltage.size, 1.25e-3), 1.675, 1e-3)


def test_latch_deck_follows_the_committed_bench():
    text = characterise.latch_sweep_deck(50)
    assert "xlatch_9 " in text and "xswitch_9 " in text
    assert "_a " not in text and "xload_" not in text and "_b " not in text
    assert text.count("\nvdata_") == characterise.LATCHES


def test_derived_deck_refuses_a_template_that_moved(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "tone.sp").write_text("title\n.include benches/stimulus/other.sp\n")
    monkeypatch.setattr(characterise, "ROOT", tmp_path)
    with pytest.raises(ValueError, match="expected 1"):
        characterise.power_deck(50)


def test_latch_deck_copies_the_switch_cells_of_the_latch_bench(tmp_path, monkeypatch):
    text = (characterise.ROOT / "benches" / "latch.sp").read_text()
    text = text.replace("tubsteer_switch weight=64", "tubsteer_switch weight=32")
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "latch.sp").write_text(text)
    monkeypatch.setattr(characterise, "ROOT", tmp_path)
    deck = characterise.latch_sweep_deck(50)
    assert "xswitch_7 dvdd 0 line_7 dp_7 dn_7 vbl vbc out out tubsteer_switch weight=32" in deck
    assert "xline_7 line_7 vbn 0 bench_units64" in deck
