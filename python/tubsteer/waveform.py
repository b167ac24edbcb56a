import math
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    pass


def trace(time, *columns):
    time = np.asarray(time, dtype=float)
    columns = [np.asarray(column, dtype=float) for column in columns]
    if time.ndim != 1 or time.size < 2:
        raise MeasurementError("a trace needs at least two time points")
    for column in columns:
        if column.shape != time.shape:
            raise MeasurementError("trace columns differ in length from the time column")
    for array in [time, *columns]:
        if not np.all(np.isfinite(array)):
            raise MeasurementError("trace holds a non-finite value")

    step = np.diff(time)
    if np.any(step < 0):
        index = int(np.argmax(step < 0))
        raise MeasurementError(f"time decreases after {time[index]:.6e}")

    # ngspice can write two rows at one breakpoint, the later row is the one after the event
    keep = np.append(step > 0, True)
    if not np.all(keep):
        time = time[keep]
        columns = [column[keep] for column in columns]
    if time.size < 2:
        raise MeasurementError("a trace needs at least two distinct time points")
    return (time, *columns)


def finite_number(token, where):
    try:
        value = float(token)
    except ValueError:
        raise MeasurementError(f"{where}: not a number: {token}") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{where}: non-finite value {token}")
    return value


def read_table(path, required=()):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines()]
    lines = [fields for fields in lines if fields]
    if not lines:
        raise MeasurementError(f"{path}: empty file")

    names = lines[0]
    if len(set(names)) != len(names):
        raise MeasurementError(f"{path}: repeated column name")
    missing = [name for name in required if name not in names]
    if missing:
        raise MeasurementError(f"{path}: missing column {', '.join(missing)}")
    rows = lines[1:]
    if not rows:
        raise MeasurementError(f"{path}: no data rows")

    data = np.empty((len(rows), len(names)))
    for number, fields in enumerate(rows, start=2):
        if len(fields) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(fields)} values for {len(names)} columns")
        for column, token in enumerate(fields):
            data[number - 2, column] = finite_number(token, f"{path}:{number}")

    try:
        cleaned = trace(*data.T)
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {error}") from None
    return dict(zip(names, cleaned))


def read_row(path, required=()):
    """One row of named values, as wrdata writes the vectors of an operating point."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != 2:
        raise MeasurementError(f"{path}: expected a header and one row, found {len(lines)} lines")
    names, fields = lines
    if len(set(names)) != len(names) or len(fields) != len(names):
        raise MeasurementError(f"{path}: {len(fields)} values for {len(names)} distinct columns")
    missing = [name for name in required if name not in names]
    if missing:
        raise MeasurementError(f"{path}: missing column {', '.join(missing)}")
    return {name: finite_number(token, str(path)) for name, token in zip(names, fields)}


def require_span(time, start, stop, what="record"):
    # wrdata prints nine significant digits, so a window that ends exactly at tstop can miss
    # the last row by a few femtoseconds
    slack = 1e-8 * max(abs(start), abs(stop)) + 1e-18
    if time[0] > start + slack or time[-1] < stop - slack:
        raise MeasurementError(
            f"{what} covers {time[0]:.6e} to {time[-1]:.6e} s, needs {start:.6e} to {stop:.6e} s"
        )


def window(time, values, start, stop, what="record"):
    if not stop > start:
        raise MeasurementError("window stop must follow its start")
    time, values = trace(time, values)
    require_span(time, start, stop, what)
    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, values)
    clipped_time = np.concatenate(([start], time[inside], [stop]))
    clipped_values = np.concatenate(([edges[0]], values[inside], [edges[1]]))
    return clipped_time, clipped_values


def sample(time, values, instants, what="record"):
    time, values = trace(time, values)
    instants = np.atleast_1d(np.asarray(instants, dtype=float))
    require_span(time, instants.min(), instants.max(), what)
    return np.interp(instants, time, values)


def mean(time, values, start, stop, what="record"):
    time, values = window(time, values, start, stop, what)
    return np.sum(np.diff(time) * (values[1:] + values[:-1])) / 2 / (stop - start)
