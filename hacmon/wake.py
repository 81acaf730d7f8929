"""Wake-up: time until the common modes settle and the codes leave reset, and the first codes after it."""

import numpy as np

from hacmon.bench import SAMPLE, TICK
from hacmon.codes import LEVELS, level, rising_edges
from hacmon.spicedata import DataError

# VALID rises at tick 6.5 of its sample; the reading is taken at tick 15.9, just before int1's
# integrating window ends, so every reading sees the same point of the switching cycle.
VALID_TICK = 6.5
READ_TICK = 15.9


def first_rise(time, signal, threshold, after):
    """First time after `after` where `signal` goes above `threshold`, interpolated."""
    edges = rising_edges(time, signal, threshold)
    edges = edges[edges > after]
    if len(edges) == 0:
        raise DataError("the signal never rises after release")
    return edges[0]


def reading_times(time, valid, vddd, release):
    """Instants at tick 15.9 of every sample from release to the end of the record.

    The sample grid is anchored on the first VALID edge and extended back to release, because the
    tick counter runs through the reset samples while VALID is held low.
    """
    if not np.all(np.isfinite(valid)):
        raise DataError("non-finite VALID")
    anchor = first_rise(time, valid, vddd / 2, release) + (READ_TICK - VALID_TICK) * TICK
    first = anchor - np.floor((anchor - release) / SAMPLE) * SAMPLE
    instants = np.arange(first, time[-1], SAMPLE)
    if len(instants) < 2:
        raise DataError("the record holds fewer than two samples after release")
    return instants


def entry_index(readings, target, band):
    """Index of the first reading from which every later reading lies within `band` of `target`."""
    outside = np.nonzero(np.abs(readings - target) > band)[0]
    if len(outside) == 0:
        return 0
    if outside[-1] == len(readings) - 1:
        raise DataError("the last reading is outside its band")
    return outside[-1] + 1


def wake_time(instants, readings, first_valid, release, band=5e-3, settled_count=16):
    """Time from release until every common mode has entered its band for good and VALID has risen.

    `readings` maps a name to one reading a sample at `instants`. The settled value of each is the
    mean of its last `settled_count` readings.
    """
    instants = np.asarray(instants, dtype=float)
    times = [first_valid]
    for name, values in readings.items():
        values = np.asarray(values, dtype=float)
        if len(values) != len(instants):
            raise DataError(f"{name}: {len(values)} readings for {len(instants)} instants")
        if not np.all(np.isfinite(values)):
            raise DataError(f"non-finite {name}")
        if len(values) < settled_count + 1:
            raise DataError(f"{name}: {len(values)} readings, need more than {settled_count}")
        target = np.mean(values[-settled_count:])
        times.append(instants[entry_index(values, target, band)])
    return max(times) - release


def code_shift(found, count=16, reference_count=16):
    """Mean level of the first `count` codes minus that of the `reference_count` after them, in % FS."""
    found = np.asarray(found)
    if len(found) < count + reference_count:
        raise DataError(f"{len(found)} codes, need {count + reference_count}")
    if np.any(found < 0) or np.any(found >= LEVELS):
        raise DataError(f"codes outside 0 to {LEVELS - 1}")
    first = np.mean(level(found[:count]))
    later = np.mean(level(found[count:count + reference_count]))
    return 100.0 * (first - later)
