"""Wake-up time: common modes settled and codes out of reset."""

import numpy as np

from hacmon.spicedata import DataError


def settled_value(time, signal, window):
    """Mean of `signal` over the last `window` seconds of the record."""
    tail = time >= time[-1] - window
    if np.count_nonzero(tail) < 2:
        raise DataError("the settled window holds fewer than two points")
    return np.mean(signal[tail])


def entry_time(time, signal, target, band):
    """First time after which `signal` stays within `band` of `target`."""
    outside = np.nonzero(np.abs(signal - target) > band)[0]
    if len(outside) == 0:
        return time[0]
    last = outside[-1]
    if last == len(time) - 1:
        raise DataError("the signal is outside its band at the end of the record")
    return time[last + 1]


def wake_time(time, common_modes, valid, release, vddd, band=5e-3, window=5e-6):
    """Time from PD release until every common mode has settled within `band` and VALID first rises."""
    if not np.all(np.isfinite(valid)):
        raise DataError("non-finite VALID")
    after = time > release
    times = []
    for name, signal in common_modes.items():
        if not np.all(np.isfinite(signal)):
            raise DataError(f"non-finite {name}")
        target = settled_value(time, signal, window)
        times.append(entry_time(time[after], signal[after], target, band))

    high = np.nonzero(after & (valid > vddd / 2))[0]
    if len(high) == 0:
        raise DataError("VALID never rises after release")
    times.append(time[high[0]])
    return max(times) - release
