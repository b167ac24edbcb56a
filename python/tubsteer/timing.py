import numpy as np

from .waveform import MeasurementError, trace

# a latch output counts as decided when dp - dn holds this share of dvdd
DECIDED = 0.9


def crossings(time, values, level, direction):
    """Interpolated instants at which values cross level, rising (+1) or falling (-1)."""
    above = values > level
    if direction > 0:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    before, after = values[index], values[index + 1]
    share = (level - before) / (after - before)
    return time[index] + share * (time[index + 1] - time[index])


def capture_events(time, clock, data, output, supply, settle=1.5e-9):
    """Each data edge against its nearest rising clock edge, and what the latch then held.

    Returns (offset, rising, result, delay) for every data edge, where offset is the data
    edge less the clock edge (both at half supply), result is "new", "old" or "none" by
    the sign of dp - dn from settle after the clock edge to the next one, and delay is
    the clock edge to the dp/dn crossing when the output changed.
    """
    time, clock, data, output = trace(time, clock, data, output)
    if not np.isfinite(supply) or supply <= 0:
        raise MeasurementError(f"supply of {supply} V")
    half = supply / 2
    edges = crossings(time, clock, half, +1)
    if edges.size < 2:
        raise MeasurementError("fewer than two rising clock edges")
    period = float(np.median(np.diff(edges)))
    if settle >= period:
        raise MeasurementError("the output is read after the next clock edge")

    data_edges = [(instant, True) for instant in crossings(time, data, half, +1)]
    data_edges += [(instant, False) for instant in crossings(time, data, half, -1)]
    if not data_edges:
        raise MeasurementError("the data never changes")

    events = []
    for instant, rising in sorted(data_edges):
        nearest = int(np.argmin(np.abs(edges - instant)))
        edge = edges[nearest]
        if nearest + 1 >= edges.size:
            raise MeasurementError(f"no clock edge after the one at {edge:.4e} s to end the read window")
        new = 1 if rising else -1

        # the latch must hold the old word before the edge, or the event tells nothing
        before = np.interp(edge - 0.1 * period, time, output) / supply
        if -new * before < DECIDED:
            raise MeasurementError(
                f"the output does not hold the old word before the clock edge at {edge:.4e} s (swapped outputs?)"
            )

        inside = (time >= edge + settle) & (time <= edges[nearest + 1])
        if not np.any(inside):
            raise MeasurementError(f"no sample between {edge + settle:.4e} s and the next clock edge")
        held = output[inside] / supply
        if np.all(new * held >= DECIDED):
            result = "new"
        elif np.all(-new * held >= DECIDED):
            result = "old"
        else:
            result = "none"

        delay = None
        if result == "new":
            changed = crossings(time, output, 0.0, new)
            changed = changed[(changed > edge) & (changed < edges[nearest + 1])]
            delay = float(changed[0] - edge) if changed.size else None
        events.append((float(instant - edge), rising, result, delay))
    return events


def setup_hold(events):
    """Smallest setup and hold that capture correctly, worst of rising and falling data.

    Setup is the smallest lead of the data edge for which it and every longer lead
    captured the new word, hold the smallest lag for which it and every longer lag kept
    the old word. A sweep that does not reach correct capture at both of its ends fails.
    """
    found = {}
    for rising in (True, False):
        side = sorted((offset, result) for offset, edge_rising, result, _ in events if edge_rising == rising)
        name = "rising" if rising else "falling"
        if len(side) < 2:
            raise MeasurementError(f"fewer than two events with {name} data")
        if side[0][1] != "new":
            raise MeasurementError(f"{name} data: the earliest edge of the sweep ({side[0][0]:.3e} s) was not captured")
        if side[-1][1] != "old":
            raise MeasurementError(f"{name} data: the latest edge of the sweep ({side[-1][0]:.3e} s) was captured")

        setup_offset = side[0][0]
        for offset, result in side:
            if result != "new":
                break
            setup_offset = offset
        hold_offset = side[-1][0]
        for offset, result in reversed(side):
            if result != "old":
                break
            hold_offset = offset
        found[rising] = (-setup_offset, hold_offset)
    setup = max(found[True][0], found[False][0])
    hold = max(found[True][1], found[False][1])
    return setup, hold, found


def step_delays(time, clock, vdiff, supply, edges_wanted):
    """Clock edge to the 50 % point of each output step, as (delay, rising) pairs.

    edges_wanted lists (edge index, rising) for the clock edges that launch a step; the
    levels on either side are read just before that edge and just before the next one.
    """
    time, clock, vdiff = trace(time, clock, vdiff)
    edges = crossings(time, clock, supply / 2, +1)
    delays = []
    for index, rising in edges_wanted:
        if index + 1 >= edges.size:
            raise MeasurementError(f"the record holds {edges.size} clock edges, edge {index + 1} is needed")
        edge, following = edges[index], edges[index + 1]
        period = following - edge
        old = np.interp(edge - 0.02 * period, time, vdiff)
        new = np.interp(following - 0.02 * period, time, vdiff)
        if (new > old) != rising:
            raise MeasurementError(f"the output step after clock edge {index} goes the wrong way")
        found = crossings(time, vdiff, (old + new) / 2, +1 if rising else -1)
        found = found[(found > edge) & (found < following)]
        if found.size == 0:
            raise MeasurementError(f"no output step after clock edge {index}")
        delays.append((float(found[0] - edge), rising))
    return delays


def compliance(voltage, current, nominal, tolerance):
    """Lowest output voltage above which the current stays within tolerance of its value at nominal."""
    voltage, current = np.asarray(voltage, dtype=float), np.asarray(current, dtype=float)
    if voltage.shape != current.shape or voltage.size < 3:
        raise MeasurementError("a compliance sweep needs matching voltage and current, three points at least")
    order = np.argsort(voltage)
    voltage, current = voltage[order], current[order]
    if not voltage[0] < nominal < voltage[-1]:
        raise MeasurementError(f"the sweep {voltage[0]:.3f} to {voltage[-1]:.3f} V does not hold the nominal {nominal:.3f} V")
    reference = float(np.interp(nominal, voltage, current))
    if reference <= 0:
        raise MeasurementError(f"output current of {reference:.4e} A at the nominal level")
    inside = np.abs(current - reference) <= tolerance * reference
    start = int(np.searchsorted(voltage, nominal))
    low = start
    while low > 0 and inside[low - 1]:
        low -= 1
    if low == 0:
        raise MeasurementError(f"the current holds down to the bottom of the sweep ({voltage[0]:.3f} V)")
    return float(voltage[low]), reference
