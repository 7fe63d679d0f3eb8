"""Reading ngspice wrdata tables and finding edges in them."""

import numpy as np


def read_table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise ValueError(f"can't read {path}: {error}") from error

    if not header or not rows:
        raise ValueError(f"{path} holds no table")
    if any(len(row) != len(header) for row in rows):
        raise ValueError(f"{path} has rows of the wrong length")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise ValueError(f"{path} has a field that is not a number") from error

    columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
    missing = [name for name in ["time", *names] if name.lower() not in columns]
    if missing:
        raise ValueError(f"{path} lacks the columns {', '.join(missing)}")
    if np.any(np.diff(columns["time"]) < 0):
        raise ValueError(f"{path} has a time column that runs backwards")
    return {name: columns[name.lower()] for name in ["time", *names]}


def crossings(time, value, level, rising):
    """Times at which value crosses level in one direction, interpolated."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample(time, value, at):
    """Values at the given times, which must lie inside the record."""
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if at.size and (at.min() < time[0] or at.max() > time[-1]):
        raise ValueError("a sample time lies outside the record")
    return np.interp(at, time, value)


def mean_over(time, value, start, stop):
    """Time average of value over [start, stop] by the trapezoid rule."""
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError("the averaging window lies outside the record")
    keep = (time > start) & (time < stop)
    t = np.concatenate(([start], time[keep], [stop]))
    v = np.concatenate((sample(time, value, start), value[keep], sample(time, value, stop)))
    return np.trapezoid(v, t) / (stop - start)
