"""Settling time of a sampled step response."""

import math

import numpy as np

from hacmon.spicedata import DataError


class Unsettled(DataError):
    """The response is still outside the band at the end of the record."""


def _checked(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or value.ndim != 1 or len(time) != len(value):
        raise DataError("time and value must be 1-D arrays of one length")
    if len(time) < 3:
        raise DataError("a step response needs at least three points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise DataError("non-finite time or value")
    if np.any(np.diff(time) <= 0):
        raise DataError("time is not increasing")
    return time, value


def settling_time(time, value, start, final, tolerance=5e-4):
    """Time from `start` until `value` stays within tolerance * |step| of `final`.

    The step runs from the value at `start` to `final`. The result is interpolated to the
    crossing into the band after the last point outside it.
    """
    time, value = _checked(time, value)
    if not time[0] <= start < time[-1]:
        raise DataError(f"start {start:g} s lies outside the record")
    if not math.isfinite(final) or tolerance <= 0:
        raise DataError("final value and tolerance must be finite, tolerance positive")

    initial = float(np.interp(start, time, value))
    band = tolerance * abs(final - initial)
    if band == 0:
        raise DataError("the record holds no step")

    after = time >= start
    error = np.abs(value[after] - final)
    times = time[after]
    outside = np.nonzero(error > band)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(error) - 1:
        raise Unsettled("the response leaves the band at the end of the record")

    # band entry between the last point outside and the next one
    e0, e1 = error[last], error[last + 1]
    t0, t1 = times[last], times[last + 1]
    entry = t0 + (t1 - t0) * (e0 - band) / (e0 - e1)
    return float(entry - start)


def final_value(time, value, begin, end):
    """Mean of `value` over the window from `begin` to `end`."""
    time, value = _checked(time, value)
    inside = (time >= begin) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise DataError(f"fewer than two points between {begin:g} and {end:g} s")
    return float(np.mean(value[inside]))


def worst(times):
    """Name and value of the longest settling time in a {name: seconds} mapping."""
    if not times:
        raise DataError("no settling times to compare")
    for name, seconds in times.items():
        if not math.isfinite(seconds):
            raise DataError(f"settling time {name} is not finite")
    name = max(times, key=times.get)
    return name, times[name]
