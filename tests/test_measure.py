import math
from pathlib import Path

import numpy as np
import pytest

from tubsteer import codes, measure
from tubsteer.codes import function_codes, midscale_codes, tone_codes
from tubsteer.measure import (
    average_power,
    check_vbn,
    endpoint_line,
    error_spur,
    function_error,
    glitch,
    ideal_sfdr,
    inl_dnl,
    midscale,
    settling,
    sfdr,
    vbn_drift,
    worst_abs,
)
from tubsteer.waveform import MeasurementError, read_table

CASES = Path(__file__).parent / "cases"
PERIOD = 10e-9
T0 = 5e-9
LSB = 0.2444e-3
OFFSET = -125e-3
TAU = 0.23e-9


# record builders

def irregular_grid(start, stop, rng, shortest=5e-12, longest=80e-12):
    steps = rng.uniform(shortest, longest, int((stop - start) / shortest) + 2)
    grid = start + np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(grid[grid < stop], stop)


def filtered_staircase(codes, bit_delays=None, delay=0.3e-9, tau=TAU, seed=1, t0=T0):
    # exact single-pole response to held bit steps, each bit with its own delay
    bit_delays = bit_delays or {}
    codes = np.asarray(codes)
    steps = []
    for bit in range(10):
        level = (codes >> bit) & 1
        for index in np.flatnonzero(np.diff(level)) + 1:
            when = t0 + index * PERIOD + delay + bit_delays.get(bit, 0.0)
            steps.append((when, (level[index] - level[index - 1]) * 2**bit * LSB))

    rng = np.random.default_rng(seed)
    stop = t0 + len(codes) * PERIOD
    near = tau * 12 * np.linspace(0.0, 1.0, 60) ** 2
    points = [irregular_grid(0.0, stop, rng, 0.2e-9, 0.6e-9)]
    for when, _ in steps:
        points.append(when + near * rng.uniform(0.9, 1.1, near.size))
        points.append([when])
    time = np.unique(np.concatenate(points))
    time = time[(time >= 0) & (time <= stop)]

    vdiff = np.full(time.size, OFFSET + codes[0] * LSB)
    for when, height in steps:
        after = time > when
        vdiff[after] += height * (1 - np.exp(-(time[after] - when) / tau))
    return time, vdiff


def held_record(codes, levels, ramp_start=0.5e-9, ramp=8e-9, seed=2):
    rng = np.random.default_rng(seed)
    time = [0.0]
    vdiff = [levels[0]]
    for index in range(1, len(codes)):
        edge = T0 + index * PERIOD
        filler = np.sort(rng.uniform(edge - PERIOD + ramp_start + ramp, edge, 3))
        ramp_points = edge + ramp_start + np.sort(rng.uniform(0, ramp, 4))
        time += list(filler) + [edge + ramp_start] + list(ramp_points) + [edge + ramp_start + ramp]
        fraction = (ramp_points - edge - ramp_start) / ramp
        vdiff += [levels[index - 1]] * 4 + list(levels[index - 1] + fraction * (levels[index] - levels[index - 1]))
        vdiff += [levels[index]]
    time.append(T0 + len(codes) * PERIOD)
    vdiff.append(levels[-1])
    return np.array(time), np.array(vdiff)


def exponential_step(start_after_edge, height_lsb=100, tau=1e-9, seed=3):
    rng = np.random.default_rng(seed)
    edge = 20e-9
    time = irregular_grid(10e-9, 40e-9, rng, 2e-12, 20e-12)
    start = edge + start_after_edge
    time = np.unique(np.append(time, start))
    v_final = 0.05
    vdiff = np.where(
        time > start,
        v_final - height_lsb * LSB * np.exp(-(time - start) / tau),
        v_final - height_lsb * LSB,
    )
    return time, vdiff, edge, v_final


def midscale_record(heights, start=0.4e-9, width=0.6e-9, tail=0.8):
    # each major transition is a triangle to its peak, a drop to tail LSB and a slow approach
    # that ends at 0.9 T, so the level is final only over the last part of the clock
    codes = midscale_codes()
    levels = [OFFSET + code * LSB for code in codes]
    time = [0.0]
    vdiff = [levels[0]]
    peaks = iter(heights)
    expected = []
    for index in range(1, len(codes)):
        edge = T0 + index * PERIOD
        time += [edge + start]
        vdiff += [levels[index - 1]]
        if {codes[index - 1], codes[index]} == {511, 512}:
            height = next(peaks)
            time += [edge + start + width / 2, edge + start + width, edge + 0.9 * PERIOD]
            vdiff += [levels[index] + height * LSB, levels[index] + tail * LSB, levels[index]]

            # exact figures of this transition
            before = (levels[index - 1] - levels[index]) / LSB
            if before < 0:
                rising = width / 2 * (before**2 + height**2) / (2 * (abs(before) + height))
            else:
                rising = width / 2 * (before + height) / 2
            falling = width / 2 * (height + tail) / 2
            approach = (0.9 * PERIOD - start - width) * tail / 2
            area = (start * abs(before) + rising + falling + approach) * LSB * 1e12
            settle = (start + width / 2 + width / 2 * (height - 1) / (height - tail)) * 1e9
            expected.append((settle, area))
        else:
            time += [edge + start + 0.2e-9]
            vdiff += [levels[index]]
    time.append(T0 + len(codes) * PERIOD)
    vdiff.append(levels[-1])
    return np.array(time), np.array(vdiff), expected


def tone_window():
    return T0 + 4 * PERIOD, T0 + 132 * PERIOD


# worst pick

@pytest.mark.parametrize("values", [[0.3, -0.7, 0.1], [-0.7, 0.3, 0.1], [0.1, 0.3, 0.7], [0.7, -0.3]])
def test_worst_abs_picks_largest_magnitude_in_any_order(values):
    assert worst_abs(values) == pytest.approx(0.7)


def test_worst_abs_refuses_empty_and_nan():
    with pytest.raises(MeasurementError):
        worst_abs([])
    with pytest.raises(MeasurementError):
        worst_abs([0.1, math.nan])


# static linearity

def test_ideal_ramp_has_zero_inl_dnl():
    levels = -0.137 + 0.27e-3 * np.arange(1024)
    offset, lsb = endpoint_line(levels)
    assert offset == pytest.approx(-0.137)
    assert lsb == pytest.approx(0.27e-3, rel=1e-12)
    inl, dnl = inl_dnl(levels)
    assert inl.shape == (1024,) and dnl.shape == (1023,)
    assert np.max(np.abs(inl)) < 1e-9
    assert np.max(np.abs(dnl)) < 1e-9


@pytest.mark.parametrize("shift", [0.5, -0.5])
def test_one_code_moved_half_lsb(shift):
    lsb = 0.25e-3
    levels = 0.01 + lsb * np.arange(1024)
    levels[300] += shift * lsb
    inl, dnl = inl_dnl(levels)
    assert dnl[299] == pytest.approx(shift, abs=1e-9)
    assert dnl[300] == pytest.approx(-shift, abs=1e-9)
    assert worst_abs(dnl) == pytest.approx(0.5, abs=1e-9)
    assert worst_abs(inl) == pytest.approx(0.5, abs=1e-9)
    assert inl[300] == pytest.approx(shift, abs=1e-9)


def test_endpoint_line_refuses_swapped_outputs():
    levels = -0.125 + LSB * np.arange(1024)
    with pytest.raises(MeasurementError):
        endpoint_line(levels[::-1])
    with pytest.raises(MeasurementError):
        endpoint_line(-levels)


def test_endpoint_line_refuses_bad_arrays():
    levels = -0.125 + LSB * np.arange(1024)
    with pytest.raises(MeasurementError):
        endpoint_line(levels[:1023])
    levels[5] = math.nan
    with pytest.raises(MeasurementError):
        endpoint_line(levels)


# function error

def test_function_error_ignores_gain_and_offset():
    codes = function_codes()
    levels = [0.017 + code * LSB * 1.12 for code in codes]
    time, vdiff = held_record(codes, levels)
    assert function_error(time, vdiff, codes, T0, PERIOD) == pytest.approx(0.0, abs=1e-6)


def test_function_error_finds_code_two_lsb_off():
    codes = function_codes()
    lsb = LSB * 0.88
    levels = [-0.11 + code * lsb for code in codes]
    levels[8] += 2 * lsb
    time, vdiff = held_record(codes, levels)
    assert function_error(time, vdiff, codes, T0, PERIOD) == pytest.approx(2.0, abs=1e-6)


def test_function_error_refuses_swapped_outputs():
    codes = function_codes()
    levels = [OFFSET + code * LSB for code in codes]
    time, vdiff = held_record(codes, levels)
    with pytest.raises(MeasurementError):
        function_error(time, -vdiff, codes, T0, PERIOD)


def test_function_error_needs_held_endpoints():
    codes = [0, 1023, 0, 1023, 1023, 5]
    levels = [OFFSET + code * LSB for code in codes]
    time, vdiff = held_record(codes, levels)
    with pytest.raises(MeasurementError):
        function_error(time, vdiff, codes, T0, PERIOD)


# spectrum

def test_sfdr_of_sine_with_known_spurs():
    rng = np.random.default_rng(4)
    start, stop = tone_window()
    time = irregular_grid(T0, stop + 3e-9, rng)
    phase = 2 * np.pi * (time - start) / (stop - start)
    vdiff = 0.12 * (
        np.sin(7 * phase)
        + 10 ** (-70 / 20) * np.sin(21 * phase + 0.4)
        + 10 ** (-80 / 20) * np.cos(3 * phase)
    ) + 0.003
    assert sfdr(time, vdiff, tone_codes(), T0, PERIOD, 4) == pytest.approx(70.0, abs=0.05)


def test_sfdr_of_ideal_staircase_with_output_pole():
    time, vdiff = filtered_staircase(tone_codes())
    assert sfdr(time, vdiff, tone_codes(), T0, PERIOD, 4) == pytest.approx(70.2, abs=0.1)


@pytest.mark.parametrize("late, expected", [(40e-12, 61.5), (20e-12, 67.5)])
def test_sfdr_with_late_msb(late, expected):
    time, vdiff = filtered_staircase(tone_codes(), bit_delays={9: late})
    assert sfdr(time, vdiff, tone_codes(), T0, PERIOD, 4) == pytest.approx(expected, abs=0.5)


def test_sfdr_is_exact_on_a_coarse_record():
    # points 1 to 3 ns apart, where treating each segment as its mean level is visibly off;
    # the reference integrates the same interpolation on 2**20 points
    rng = np.random.default_rng(6)
    start, stop = tone_window()
    time = irregular_grid(T0, stop + 3e-9, rng, 1e-9, 3e-9)
    phase = 2 * np.pi * (time - start) / (stop - start)
    vdiff = 0.12 * (np.sin(7 * phase) + 10 ** (-70 / 20) * np.sin(21 * phase + 0.4))

    dense = np.linspace(start, stop, 2**20 + 1)
    resampled = np.interp(dense, time, vdiff)
    power = [
        abs(np.trapezoid(resampled * np.exp(-2j * np.pi * bin * (dense - start) / (stop - start)), dense)) ** 2
        for bin in range(1, 65)
    ]
    reference = 10 * np.log10(power[6] / max(power[:6] + power[7:]))
    assert sfdr(time, vdiff, tone_codes(), T0, PERIOD, 4) == pytest.approx(reference, abs=1e-3)


def test_sfdr_refuses_swapped_outputs():
    time, vdiff = filtered_staircase(tone_codes())
    with pytest.raises(MeasurementError):
        sfdr(time, -vdiff, tone_codes(), T0, PERIOD, 4)


def test_sfdr_refuses_tone_in_other_bin():
    time, vdiff = filtered_staircase(tone_codes())
    with pytest.raises(MeasurementError):
        sfdr(time, vdiff, tone_codes(), T0, PERIOD, 4, tone_bin=9)


# band tones

BAND = {7: 70.2, 15: 70.6, 23: 71.1, 31: 69.7, 37: 69.4, 45: 68.5, 53: 67.5, 61: 66.5}


@pytest.mark.parametrize("tone_bin", sorted(BAND))
def test_ideal_sfdr_over_the_band(tone_bin):
    assert ideal_sfdr(tone_codes(cycles=tone_bin), 4, tone_bin=tone_bin) == pytest.approx(BAND[tone_bin], abs=0.05)


def test_ideal_sfdr_refuses_a_bin_without_the_tone():
    with pytest.raises(MeasurementError):
        ideal_sfdr(tone_codes(cycles=37), 4, tone_bin=36)
    with pytest.raises(MeasurementError):
        ideal_sfdr(tone_codes(cycles=37), 4, tone_bin=65)


@pytest.mark.parametrize("tone_bin", [7, 37, 61])
def test_error_spur_of_ideal_held_record(tone_bin):
    # 1 fs edges 0.4 ns after each clock edge, with gain and offset off their nominal values
    codes = tone_codes(cycles=tone_bin)
    levels = [-0.11 + code * LSB * 1.07 for code in codes]
    time, vdiff = held_record(codes, levels, ramp_start=0.4e-9, ramp=1e-15)
    spur, _ = error_spur(time, vdiff, codes, T0, PERIOD, 4, tone_bin=tone_bin)
    assert spur < -150


def test_error_spur_of_msb_20ps_late_at_bin_37():
    # the impulses of the late bit-9 steps fold their fifth harmonic (bin 185) to bin 57
    codes = tone_codes(cycles=37)
    time, vdiff = filtered_staircase(codes, bit_delays={9: 20e-12})
    spur, spur_bin = error_spur(time, vdiff, codes, T0, PERIOD, 4, tone_bin=37)
    assert spur == pytest.approx(-64.8, abs=0.3)
    assert spur_bin == 57


def test_error_spur_does_not_depend_on_the_output_delay():
    codes = tone_codes(cycles=37)
    readings = []
    for delay in (0.2e-9, 0.9e-9, 2.5e-9):
        time, vdiff = filtered_staircase(codes, bit_delays={9: 20e-12}, delay=delay)
        readings.append(error_spur(time, vdiff, codes, T0, PERIOD, 4, tone_bin=37)[0])
    assert max(readings) - min(readings) < 0.01


def test_error_spur_refuses_swapped_outputs_and_a_short_record():
    codes = tone_codes(cycles=37)
    time, vdiff = filtered_staircase(codes)
    with pytest.raises(MeasurementError, match="swapped"):
        error_spur(time, -vdiff, codes, T0, PERIOD, 4, tone_bin=37)
    short = time < time[-1] - 0.5e-9
    with pytest.raises(MeasurementError):
        error_spur(time[short], vdiff[short], codes, T0, PERIOD, 4, tone_bin=37)


# settling and glitch

def test_settling_of_first_order_step():
    time, vdiff, edge, v_final = exponential_step(0.5e-9)
    settle = settling(time, vdiff, edge, PERIOD, v_final, LSB)
    assert settle == pytest.approx(0.5 + math.log(100), abs=0.01)


def test_settling_never_outside_is_zero_and_never_inside_is_period():
    time, vdiff, edge, v_final = exponential_step(0.5e-9)
    assert settling(time, vdiff, edge + 12e-9, 5e-9, v_final, LSB) == 0.0
    assert settling(time, vdiff, edge, PERIOD, v_final + 1.0, LSB) == pytest.approx(10.0)


def test_glitch_of_first_order_step():
    time, vdiff, edge, v_final = exponential_step(0.0)
    expected = 100 * LSB * 1e-9 * 1e12
    assert glitch(time, vdiff, edge, PERIOD, v_final) == pytest.approx(expected, rel=5e-3)

    time, vdiff, edge, v_final = exponential_step(0.5e-9)
    expected = (0.5 + 1.0) * 100 * LSB * 1e-9 * 1e12
    assert glitch(time, vdiff, edge, PERIOD, v_final) == pytest.approx(expected, rel=5e-3)


def test_glitch_of_triangular_doublet():
    # the middle segment crosses v_final, where a plain trapezoid of |v| would read 2.5 instead of 1.5
    edge = 1e-9
    height = 4e-3
    time = np.array([0.0, 2e-9, 3e-9, 4e-9, 5e-9, 12e-9])
    vdiff = 0.2 + np.array([0.0, 0.0, height, -height, 0.0, 0.0])
    assert glitch(time, vdiff, edge, PERIOD, 0.2) == pytest.approx(1.5 * height * 1e-9 * 1e12, rel=1e-9)


@pytest.mark.parametrize("heights", [(20, 5, 5), (5, 5, 20), (5, 20, 5), (3, 8, 6)])
def test_midscale_picks_worst_transition(heights):
    time, vdiff, expected = midscale_record(heights)
    settle, area = midscale(time, vdiff, midscale_codes(), T0, PERIOD)
    assert settle == pytest.approx(max(figure[0] for figure in expected), rel=1e-9)
    assert area == pytest.approx(max(figure[1] for figure in expected), rel=1e-9)


def test_midscale_refuses_swapped_outputs():
    time, vdiff, _ = midscale_record((5, 5, 5))
    with pytest.raises(MeasurementError):
        midscale(time, -vdiff, midscale_codes(), T0, PERIOD)


def test_midscale_refuses_512_below_511():
    codes = midscale_codes()
    swapped = [{511: 512, 512: 511}.get(code, code) for code in codes]
    levels = [OFFSET + code * LSB for code in swapped]
    time, vdiff = held_record(codes, levels)
    with pytest.raises(MeasurementError):
        midscale(time, vdiff, codes, T0, PERIOD)


# supplies and bias

def test_average_power_of_constant_currents():
    time = np.linspace(0, 100e-9, 51)
    currents = {"avdd": np.full(51, -3e-3), "dvdd": np.full(51, -0.5e-3)}
    power = average_power(time, currents, {"avdd": 1.8, "dvdd": 1.8}, 10e-9, 90e-9)
    assert power == pytest.approx(1.8 * 3.5, rel=1e-12)


def test_average_power_refuses_missing_supply_and_absorbing_source():
    time = np.linspace(0, 100e-9, 51)
    with pytest.raises(MeasurementError):
        average_power(time, {"avdd": np.full(51, -3e-3)}, {"avdd": 1.8, "dvdd": 1.8}, 10e-9, 90e-9)
    with pytest.raises(MeasurementError):
        average_power(time, {"avdd": np.full(51, 3e-3)}, {"avdd": 1.8}, 10e-9, 90e-9)


def vbn_record(ramp=0.0, ripple=0.0, phase=0.0, seed=5):
    rng = np.random.default_rng(seed)
    start, stop = tone_window()
    time = irregular_grid(T0, stop + 1e-9, rng, 50e-12, 400e-12)
    angle = 2 * np.pi * 7 * (time - start) / (stop - start)
    vbn = 0.62 + ramp * (time - start) / (stop - start) + ripple * np.sin(angle + phase)
    return time, vbn


@pytest.mark.parametrize("ramp", [0.5e-3, -0.5e-3])
def test_vbn_ramp_fails_check(ramp):
    start, stop = tone_window()
    time, vbn = vbn_record(ramp=ramp)
    assert vbn_drift(time, vbn, start, stop) == pytest.approx(ramp, rel=1e-6)
    with pytest.raises(MeasurementError):
        check_vbn(time, vbn, start, stop)
    with pytest.raises(MeasurementError):
        check_vbn(time, vbn, start, stop, tone_period=(stop - start) / 7)


def test_vbn_ripple_at_tone_passes_check():
    start, stop = tone_window()
    time, vbn = vbn_record(ripple=3e-3, phase=np.pi / 2)
    assert abs(check_vbn(time, vbn, start, stop)) < 1e-5

    # a sine-phase ripple leaks -6 A / (7 pi) into a bare line, fitting the tone removes it
    time, vbn = vbn_record(ripple=3e-3)
    assert vbn_drift(time, vbn, start, stop) == pytest.approx(-6 * 3e-3 / (7 * np.pi), rel=1e-3)
    assert abs(check_vbn(time, vbn, start, stop, tone_period=(stop - start) / 7)) < 1e-5


# short records

def test_every_measurement_refuses_a_short_record():
    codes = function_codes()
    levels = [OFFSET + code * LSB for code in codes]
    time, vdiff = held_record(codes, levels)
    short = time < time[-1] - 1.5e-9
    with pytest.raises(MeasurementError):
        function_error(time[short], vdiff[short], codes, T0, PERIOD)

    time, vdiff = filtered_staircase(tone_codes())
    short = time < time[-1] - 0.5e-9
    with pytest.raises(MeasurementError):
        sfdr(time[short], vdiff[short], tone_codes(), T0, PERIOD, 4)

    time, vdiff, edge, v_final = exponential_step(0.5e-9)
    short = time < edge + 9e-9
    with pytest.raises(MeasurementError):
        settling(time[short], vdiff[short], edge, PERIOD, v_final, LSB)
    with pytest.raises(MeasurementError):
        glitch(time[short], vdiff[short], edge, PERIOD, v_final)

    time, vdiff, _ = midscale_record((5, 5, 5))
    short = time < time[-1] - 0.2e-9
    with pytest.raises(MeasurementError):
        midscale(time[short], vdiff[short], midscale_codes(), T0, PERIOD)

    time = np.linspace(0, 50e-9, 26)
    with pytest.raises(MeasurementError):
        average_power(time, {"avdd": np.full(26, -1e-3)}, {"avdd": 1.8}, 10e-9, 90e-9)
    with pytest.raises(MeasurementError):
        vbn_drift(time, np.full(26, 0.6), 10e-9, 90e-9)


# tables

def test_read_table_of_ngspice_wrdata():
    table = read_table(CASES / "wrdata_rc.txt", required=["time", "vdiff", "v(b)"])
    assert table["time"][0] == 0.0
    assert table["time"][-1] == pytest.approx(3e-9)
    assert np.all(np.diff(table["time"]) > 0)
    assert np.all(table["v(b)"] == pytest.approx(0.25))
    assert table["vdiff"][0] == pytest.approx(-0.5)
    assert table["vdiff"][-1] == pytest.approx(0.5, abs=1e-3)


def test_read_table_keeps_later_of_equal_times(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(" time vdiff\n0 1\n1e-9 2\n1e-9 3\n2e-9 4\n")
    table = read_table(path, required=["time", "vdiff"])
    assert list(table["time"]) == [0, 1e-9, 2e-9]
    assert list(table["vdiff"]) == [1, 3, 4]


@pytest.mark.parametrize(
    "text",
    [
        "",
        " time vdiff\n",
        " time vbn\n0 1\n1e-9 2\n",
        " time vdiff\n0 1\n1e-9 nan\n",
        " time vdiff\n0 1\n1e-9 2 3\n",
        " time vdiff\n0 1\n1e-9 2.0.1\n",
        " time vdiff\n0 1\n2e-9 2\n1e-9 3\n",
    ],
    ids=["empty", "no rows", "missing column", "nan", "ragged", "non-numeric", "decreasing time"],
)
def test_read_table_refuses_garbled_input(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_table(path, required=["time", "vdiff"])


def test_read_table_refuses_missing_file(tmp_path):
    with pytest.raises(MeasurementError):
        read_table(tmp_path / "absent.txt", required=["time"])


# code lists

def test_code_lists():
    codes = tone_codes()
    assert len(codes) == 132
    assert codes[4] == 512 and codes[:4] == codes[128:132]
    assert min(codes) == 0 and max(codes) == 1023
    assert function_codes() == [0, 0, 0, 1023, 1023, 0, 1023, 341, 682, 341, 682, 511, 512, 511, 1023, 0, 0, 1023, 1023]
    assert midscale_codes() == [0, 0, 1023, 1023, 0, 511, 511, 512, 511, 512, 512]


def test_sfdr_of_transition_impulses_does_not_depend_on_their_phase():
    # design review S1: every transition adds a 40 ps wide triangle of 5 pV s whose sign
    # follows the step, which gives odd harmonics near -61 dBc; moving the train across a
    # 312 ps resampling interval must not move the reading, since the spectrum is the
    # exact integral of the record and no sample grid is involved
    codes = np.asarray(tone_codes())
    base_time, base_vdiff = filtered_staircase(codes)
    readings = []
    resampled = []
    for shift in np.linspace(0.0, 0.3125e-9, 6):
        extra_time = []
        extra_bump = []
        for index in range(1, codes.size):
            step = codes[index] - codes[index - 1]
            if step == 0:
                continue
            centre = T0 + index * PERIOD + 0.5e-9 + shift
            extra_time += [centre - 20e-12, centre, centre + 20e-12]
            extra_bump += [0.0, np.sign(step) * 2 * 5e-12 / 40e-12, 0.0]
        time = np.concatenate((base_time, extra_time))
        order = np.argsort(time, kind="stable")
        time = time[order]
        vdiff = np.interp(time, base_time, base_vdiff)
        bump = np.interp(time, extra_time, extra_bump, left=0.0, right=0.0)
        readings.append(sfdr(time, vdiff + bump, codes, T0, PERIOD, 4))
        resampled.append(resampled_sfdr(time, vdiff + bump))
    assert max(readings) - min(readings) < 0.05
    assert max(readings) < 60.0

    # the same records resampled at 32 points a clock spread by more than 1 dB
    assert max(resampled) - min(resampled) > 1.0


def resampled_sfdr(time, vdiff, points=32):
    start = T0 + 4 * PERIOD
    grid = start + np.arange(128 * points) * PERIOD / points
    power = np.abs(np.fft.rfft(np.interp(grid, time, vdiff)))[1:65] ** 2
    return 10 * np.log10(power[6] / np.max(np.delete(power, 6)))


# superposition of the single sources

IDEAL = list(codes.WEIGHT_LIST)


def superposition_record(weights, offset=-0.125, lsb=0.2444e-3):
    sequence = codes.superposition_masks()
    levels = [offset + lsb * sum(weight for index, weight in enumerate(weights) if mask >> index & 1) for mask in sequence]
    return sequence, np.array(levels)


def levels_of(weights, offset=-0.125, lsb=0.2444e-3):
    on = np.array([codes.source_levels(code) for code in range(1024)])
    return offset + lsb * (on @ np.asarray(weights, dtype=float))


def test_superposition_rebuilds_every_code():
    weights = [64.3, 63.8, 64.1, 63.9, 64.0, 64.2, 63.7, 64.4, 63.6, 64.0, 64.1, 63.9, 64.05, 63.95, 64.0,
               1.02, 1.97, 4.01, 8.0, 15.9, 32.1]
    sequence, levels = superposition_record(weights)
    rebuilt, additivity = measure.superposed_levels(sequence, levels)
    assert np.max(np.abs(rebuilt - levels_of(weights))) < 1e-12
    assert additivity < 1e-9


def test_superposition_uses_the_zero_before_each_source():
    # a common drift of the all-off level between steps cancels source by source
    sequence, levels = superposition_record(IDEAL)
    levels = levels + 0.0005 * 0.2444e-3 * np.arange(levels.size)
    rebuilt, _ = measure.superposed_levels(sequence, levels)
    inl, dnl = measure.inl_dnl(rebuilt)
    assert measure.worst_abs(dnl) < 0.03


def test_superposition_refuses_disagreeing_zeros():
    sequence, levels = superposition_record(IDEAL)
    levels[4] += 0.1 * 0.2444e-3
    with pytest.raises(MeasurementError, match="did not settle"):
        measure.superposed_levels(sequence, levels)


def test_superposition_refuses_a_missing_source_and_a_short_record():
    sequence, levels = superposition_record(IDEAL)
    broken = list(sequence)
    broken[7] = 0
    with pytest.raises(MeasurementError, match="source 3"):
        measure.superposed_levels(broken, levels)
    with pytest.raises(MeasurementError):
        measure.superposed_levels(sequence, levels[:-1])
    with pytest.raises(MeasurementError):
        measure.superposed_levels(sequence[:-3], levels[:-3])


def test_superposition_reports_a_check_code_that_does_not_add():
    sequence, levels = superposition_record(IDEAL)
    levels[-1] += 0.4 * 0.2444e-3
    _, additivity = measure.superposed_levels(sequence, levels)
    assert additivity == pytest.approx(0.4, abs=1e-3)


# common mode of a midscale transition

def common_mode_record(bumps, level=1.675):
    # a triangular bump of the given height (V) 0.3 ns after each major edge, the level
    # elsewhere, and a 0.5 mV step at the first full-scale edge that must not count
    codes = midscale_codes()
    time, values = [0.0], [level]
    heights = iter(bumps)
    for index in range(1, len(codes)):
        edge = T0 + index * PERIOD
        if {codes[index - 1], codes[index]} == {511, 512}:
            time += [edge + 0.3e-9, edge + 0.55e-9, edge + 0.8e-9]
            values += [level, level + next(heights), level]
        elif index == 2:
            time += [edge + 0.3e-9, edge + 0.4e-9]
            values += [level, level + 0.5e-3]
            level += 0.5e-3
    time.append(T0 + len(codes) * PERIOD)
    values.append(level)
    return np.array(time), np.array(values)


@pytest.mark.parametrize("bumps", [(-6e-3, 3e-3, 2e-3), (2e-3, 3e-3, -6e-3)])
def test_common_mode_picks_the_largest_bump_of_either_sign(bumps):
    time, values = common_mode_record(bumps)
    assert measure.common_mode_excursion(time, values, midscale_codes(), T0, PERIOD) == pytest.approx(6e-3, rel=1e-6)


def test_common_mode_needs_a_major_transition():
    time, values = common_mode_record((1e-3, 1e-3, 1e-3))
    with pytest.raises(MeasurementError):
        measure.common_mode_excursion(time, values, [0, 0, 1023, 1023, 0, 0, 0, 0, 0, 0], T0, PERIOD)


def test_weight_error_of_ideal_sources_is_zero():
    sequence, levels = superposition_record(IDEAL)
    assert measure.weight_error(sequence, levels) == pytest.approx(0.0, abs=1e-9)


def test_weight_error_of_a_unit_moved_between_unary_sources():
    weights = list(IDEAL)
    weights[4] += 1
    weights[9] -= 1
    sequence, levels = superposition_record(weights)
    assert measure.weight_error(sequence, levels) == pytest.approx(1.0, abs=1e-9)


@pytest.mark.parametrize("errors", [{17: 0.3, 20: -0.6}, {17: -0.6, 20: 0.3}])
def test_weight_error_picks_the_worst_source_in_either_order(errors):
    # the unit is the mean step, so the other sources absorb the net error of -0.3 LSB
    weights = [weight + errors.get(index, 0.0) for index, weight in enumerate(IDEAL)]
    sequence, levels = superposition_record(weights)
    unit = sum(weights) / 1023
    expected = max(abs(weight / unit - ideal) for weight, ideal in zip(weights, IDEAL))
    assert measure.weight_error(sequence, levels) == pytest.approx(expected, abs=1e-9)
    assert 0.55 < expected < 0.65


def test_weight_error_refuses_swapped_outputs():
    sequence, levels = superposition_record(IDEAL)
    with pytest.raises(MeasurementError, match="swapped"):
        measure.weight_error(sequence, -levels)
