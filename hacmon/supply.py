"""Average supply and reference currents over a window of a transient."""

import numpy as np

from hacmon.spicedata import DataError


def average(time, current, start, stop):
    """Time average of `current` from `start` to `stop` (trapezoidal on the simulator's points)."""
    if not start < stop:
        raise DataError(f"empty window {start} to {stop}")
    if start < time[0] or stop > time[-1]:
        raise DataError(f"window {start} to {stop} lies outside the record {time[0]} to {time[-1]}")
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    i = np.concatenate([[np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]])
    return np.trapezoid(i, t) / (stop - start)


def total_drawn(currents):
    """Sum of the currents the macro draws, each taken as drawn whatever its sign at the source."""
    return sum(abs(value) for value in currents.values())
