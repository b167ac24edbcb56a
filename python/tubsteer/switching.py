"""Edges of every switch cell in a whole-DAC record: CRR replacement and lift against the
switch's turn-on and turn-off, and each cell's code-independent skew against a unary cell."""

import numpy as np

from .codes import SOURCES, source_levels
from .model import transition
from .timing import crossings
from .waveform import MeasurementError, mean, trace, window

REFERENCE = "t7"


def _first(time, values, level, direction, start, stop, what):
    found = crossings(time, values, level, direction)
    found = found[(found >= start) & (found <= stop)]
    if found.size == 0:
        sense = "rising" if direction > 0 else "falling"
        raise MeasurementError(f"{what}: no {sense} crossing of {level:.4f} between {start:.4e} and {stop:.4e} s")
    return float(found[0])


def _changes(codes, source):
    """Clocks at which source changes, with +1 when it turns on (steers into outp) and -1 off."""
    index = SOURCES.index(source)
    levels = [source_levels(code)[index] for code in codes]
    return [(clock, levels[clock] - levels[clock - 1]) for clock in range(1, len(codes)) if levels[clock] != levels[clock - 1]]


def crr_edges(time, cells, thresholds, codes, t0, period, supply, window_share=0.5):
    """Replacement lead and lift lag of every cell and side, in seconds, at every change of its source.

    cells[name] holds the columns dp_, dn_, rp_ and rn_ of the cell; thresholds[name] is com plus
    the switch threshold from the operating point, where the switch turns on or off. A positive
    lead is a replacement before the turn-on, a positive lag a lift after the turn-off.
    """
    if not np.isfinite(supply) or supply <= 0:
        raise MeasurementError(f"supply of {supply} V")
    half = supply / 2
    lead = {}
    lag = {}
    for name in SOURCES:
        if name not in cells or name not in thresholds:
            raise MeasurementError(f"no record of cell {name}")
        level = thresholds[name]
        if not 0 < level < supply:
            raise MeasurementError(f"cell {name}: switch threshold {level:.4f} V outside the supply")
        changes = _changes(codes, name)
        if not any(direction > 0 for _, direction in changes) or not any(direction < 0 for _, direction in changes):
            raise MeasurementError(f"cell {name} does not turn both on and off in the record")
        columns = cells[name]
        for clock, direction in changes:
            start = t0 + clock * period
            stop = start + window_share * period
            rising, falling = ("p", "n") if direction > 0 else ("n", "p")
            what = f"cell {name} clock {clock}"
            turn_on = _first(time, columns[f"d{rising}"], level, +1, start, stop, f"{what} d{rising}")
            replace = _first(time, columns[f"r{rising}"], half, -1, start, stop, f"{what} r{rising}")
            turn_off = _first(time, columns[f"d{falling}"], level, -1, start, stop, f"{what} d{falling}")
            lift = _first(time, columns[f"r{falling}"], half, +1, start, stop, f"{what} r{falling}")
            lead.setdefault(name, []).append(turn_on - replace)
            lag.setdefault(name, []).append(lift - turn_off)
    return lead, lag


def switching_instants(time, currents, codes, t0, period, clocks):
    """Charge instant of each cell's outp cascode current at each clock, as the model times the cells.

    The instant is the edge plus the area between the settled ratio and the current's
    normalised change, so a small cell's near-zero-area doublet around the half level
    does not read as an early switch while its charge arrives late.
    """
    instants = {}
    for name in SOURCES:
        if name not in currents:
            raise MeasurementError(f"no channel current of cell {name}")
        found = []
        for clock in clocks:
            start = t0 + clock * period
            _, _, area, _ = transition(time, currents[name], start, period, f"cell {name} current at clock {clock}")
            found.append(start + area)
        instants[name] = found
    return instants


def full_swing_clocks(codes):
    """Clocks at which every source changes, from code 0 to full scale or back."""
    clocks = [clock for clock in range(1, len(codes)) if {codes[clock - 1], codes[clock]} == {0, 1023}]
    if not any(codes[clock] == 1023 for clock in clocks) or not any(codes[clock] == 0 for clock in clocks):
        raise MeasurementError("the record needs a step from code 0 to 1023 and one back")
    return clocks


def skews(instants, reference=REFERENCE):
    """Each cell's mean switching instant less the reference cell's, over rising and falling steps."""
    if reference not in instants:
        raise MeasurementError(f"no switching instants of the reference cell {reference}")
    base = np.asarray(instants[reference])
    return {name: float(np.mean(np.asarray(values) - base)) for name, values in instants.items()}


def figures(time, cells, currents, thresholds, codes, t0, period, supply):
    time, *_ = trace(time, *(column for name in cells for column in cells[name].values()))
    lead, lag = crr_edges(time, cells, thresholds, codes, t0, period, supply)
    skew = skews(switching_instants(time, currents, codes, t0, period, full_swing_clocks(codes)))
    result = {
        "replace_lead_ps": min(min(values) for values in lead.values()) * 1e12,
        "lift_lag_ps": min(min(values) for values in lag.values()) * 1e12,
        "skew_ps": max(abs(value) for value in skew.values()) * 1e12,
    }
    for name in SOURCES:
        result[f"replace_lead_ps_{name}"] = min(lead[name]) * 1e12
        result[f"lift_lag_ps_{name}"] = min(lag[name]) * 1e12
        result[f"skew_ps_{name}"] = skew[name] * 1e12
    return result


def latency(time, vdiff, codes, host_t0, t0, period):
    """Host's rising edge to the midpoint of each 511 to 512 transition and back, worst, in seconds."""
    time, vdiff = trace(time, vdiff)
    found = []
    for clock in range(1, len(codes)):
        if (codes[clock - 1], codes[clock]) not in ((511, 512), (512, 511)):
            continue
        start = t0 + clock * period
        before = mean(time, vdiff, start - 0.05 * period, start, "vdiff before the transition")
        after = mean(time, vdiff, start + 0.95 * period, start + period, "vdiff after the transition")
        direction = 1 if after > before else -1
        middle = _first(time, vdiff, (before + after) / 2, direction, start - 0.5 * period, start + period, "vdiff")
        found.append(middle - (host_t0 + clock * period))
    if not found:
        raise MeasurementError("the code list has no 511 to 512 transition")
    return max(found)
