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


def reading_times(time, valid, vddd, release, tick=READ_TICK):
    """Instants at `tick` of every sample from release to the end of the record.

    The sample grid is anchored on the first VALID edge and extended back to release, because the
    tick counter runs through the reset samples while VALID is held low.
    """
    if not np.all(np.isfinite(valid)):
        raise DataError("non-finite VALID")
    anchor = first_rise(time, valid, vddd / 2, release) + (tick - VALID_TICK) * TICK
    first = anchor - np.floor((anchor - release) / SAMPLE) * SAMPLE
    instants = np.arange(first, time[-1], SAMPLE)
    if len(instants) < 2:
        raise DataError("the record holds fewer than two samples after release")
    return instants


def sample_index(instants, moment):
    """Index of the reading that lies in the same sample as `moment`, at or after it."""
    later = np.nonzero((instants >= moment) & (instants < moment + SAMPLE))[0]
    if len(later) == 0:
        raise DataError(f"no reading within a sample after {moment * 1e6:.3f} us")
    return int(later[0])


def sample_drift(time, signals, valid, vddd, release, settled_from, early_tick=0.9, late_tick=READ_TICK):
    """Per sample, each signal at `late_tick` minus its value at `early_tick` of the same sample.

    Only samples whose early reading comes at or after `settled_from` count. Returns the readings'
    instants at `late_tick` and, for each signal, its differences.
    """
    late = reading_times(time, valid, vddd, release, late_tick)
    early = late - (late_tick - early_tick) * TICK
    kept = early >= settled_from
    if np.count_nonzero(kept) < 2:
        raise DataError("fewer than two settled samples in the record")
    drift = {}
    for name, signal in signals.items():
        if len(signal) != len(time) or not np.all(np.isfinite(signal)):
            raise DataError(f"{name}: garbled signal")
        drift[name] = np.interp(late[kept], time, signal) - np.interp(early[kept], time, signal)
    return late[kept], drift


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


def code_difference(found, reference):
    """Mean level of `found` minus that of `reference` in % FS, and the count of codes that differ."""
    found, reference = np.asarray(found), np.asarray(reference)
    if len(found) == 0 or len(found) != len(reference):
        raise DataError(f"{len(found)} codes against {len(reference)}")
    for codes in (found, reference):
        if np.any(codes < 0) or np.any(codes >= LEVELS):
            raise DataError(f"codes outside 0 to {LEVELS - 1}")
    shift = 100.0 * (np.mean(level(found)) - np.mean(level(reference)))
    return shift, int(np.count_nonzero(found != reference))


def worst_difference(values, reference):
    """The difference `values - reference` of largest magnitude, with its sign."""
    values, reference = np.asarray(values, dtype=float), np.asarray(reference, dtype=float)
    if len(values) == 0 or values.shape != reference.shape:
        raise DataError(f"{len(values)} readings against {len(reference)}")
    if not (np.all(np.isfinite(values)) and np.all(np.isfinite(reference))):
        raise DataError("non-finite reading")
    difference = values - reference
    return float(difference[np.argmax(np.abs(difference))])
