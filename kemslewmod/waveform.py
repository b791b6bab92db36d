"""Reading ngspice wrdata tables and finding edges in them."""

from pathlib import Path

import numpy as np


class MeasurementError(RuntimeError):
    """A measurement could not be made from the data it was given."""


def read_table(path, falling=False):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of column name to array. A complex vector is written by
    ngspice as two columns of the same name (real, then imaginary), and comes
    back as one complex array. With falling, the scale must run down (a sweep
    with a negative step), and the rows come back in rising order.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such data file")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasurementError(f"{path}: fewer than two data rows")
    names = lines[0].split()
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasurementError(f"{path}: rows do not match the {len(names)} column names")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: non-finite values")
    if falling:
        if np.any(np.diff(data[:, 0]) > 0):
            raise MeasurementError(f"{path}: {names[0]} does not run down")
        data = data[::-1]
    elif np.any(np.diff(data[:, 0]) < 0):
        raise MeasurementError(f"{path}: {names[0]} runs backwards")

    table = {}
    column = 0
    while column < len(names):
        name = names[column]
        if column + 1 < len(names) and names[column + 1] == name:
            table[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            table[name] = data[:, column]
            column += 1
    return table


def read_row(path, prefix):
    """Read the one-row table that ngspice's wrdata writes after an op.

    Returns the values of every column whose name starts with prefix. ngspice
    puts a scale column of its own first, which is skipped by the prefix.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such data file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != 2:
        raise MeasurementError(f"{path}: {len(lines) - 1} data rows, one expected")
    names = lines[0].split()
    try:
        values = [float(x) for x in lines[1].split()]
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable number ({error})") from None
    if len(values) != len(names):
        raise MeasurementError(f"{path}: the row does not match the {len(names)} column names")
    row = {name: value for name, value in zip(names, values) if name.startswith(prefix)}
    if not row:
        raise MeasurementError(f"{path}: no column starts with {prefix!r}")
    if not all(np.isfinite(value) for value in row.values()):
        raise MeasurementError(f"{path}: non-finite values")
    return row


def column(table, name):
    if name not in table:
        raise MeasurementError(f"column {name!r} missing (have {sorted(table)})")
    return table[name]


def crossings(t, v, level, direction):
    """Times at which v crosses level, rising (+1) or falling (-1), by linear interpolation."""
    t = ordered_time(t)
    v = np.asarray(v, dtype=float)
    if v.shape != t.shape or not np.all(np.isfinite(v)):
        raise MeasurementError("waveform does not match its time or is not finite")
    v = v - level
    if direction > 0:
        index = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    else:
        index = np.nonzero((v[:-1] > 0) & (v[1:] <= 0))[0]
    fraction = v[index] / (v[index] - v[index + 1])
    return t[index] + fraction * (t[index + 1] - t[index])


def ordered_time(t):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise MeasurementError("a record needs two or more time points")
    if not np.all(np.isfinite(t)):
        raise MeasurementError("time is not finite")
    if np.any(np.diff(t) < 0):
        raise MeasurementError("time is not monotonic")
    return t


def value_at(t, v, when):
    t = ordered_time(t)
    v = np.asarray(v, dtype=float)
    when = np.asarray(when, dtype=float)
    if v.shape != t.shape or not np.all(np.isfinite(v)):
        raise MeasurementError("waveform does not match its time or is not finite")
    if when.size == 0 or not np.all(np.isfinite(when)):
        raise MeasurementError("no finite sample time")
    if np.min(when) < t[0] or np.max(when) > t[-1]:
        raise MeasurementError("sample time outside the record")
    return np.interp(when, t, v)
