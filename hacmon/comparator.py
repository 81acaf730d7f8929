"""Decisions and output overlaps of a clocked comparator in a transient record."""

import math

import numpy as np

from hacmon.quantizer_meas import crossings


class MeasurementError(ValueError):
    pass


def strobes(time, clock, level):
    """Start and end of every whole high phase of the clock."""
    rises = crossings(time, clock, level, rising=True)
    falls = crossings(time, clock, level, rising=False)
    result = []
    for start in rises:
        later = falls[falls > start]
        if len(later):
            result.append((float(start), float(later[0])))
    if not result:
        raise MeasurementError("no whole strobe in the record")
    return result


def overlap_time(time, first, second, level, below=True):
    """Time during which both signals sit below the level (or both above), between linear samples.

    An overlap that lies inside one time step, with neither end of the step showing both signals
    on that side, exists only in the interpolation across a long step and is not counted.
    """
    time = np.asarray(time, dtype=float)
    first, second = np.asarray(first, dtype=float), np.asarray(second, dtype=float)

    def together(a, b):
        return (a < level) & (b < level) if below else (a > level) & (b > level)

    seen = together(first, second)
    edges = [time]
    for signal in (first, second):
        for rising in (True, False):
            edges.append(crossings(time, signal, level, rising))
    grid = np.unique(np.concatenate(edges))
    middle = 0.5 * (grid[:-1] + grid[1:])
    step = np.clip(np.searchsorted(time, middle) - 1, 0, len(time) - 2)
    inside = together(np.interp(middle, time, first), np.interp(middle, time, second))
    inside &= seen[step] | seen[step + 1]
    return float(np.sum(np.diff(grid)[inside]))


def decisions(record, level, guard=20e-12):
    """One entry a strobe: the input at its start, the state read at its end, and when it got there.

    The state is +1 with OUTP high and OUTN low, -1 the other way and 0 otherwise. The decision time
    runs from the strobe start to the later of the two output crossings into the state the input
    asks for; it is None where the outputs already held that state before the strobe.
    """
    missing = [name for name in ("time", "clock", "outp", "outn", "input") if name not in record]
    if missing:
        raise MeasurementError(f"record lacks {', '.join(missing)}")
    time = record["time"]

    def state(moment):
        p = np.interp(moment, time, record["outp"]) > level
        n = np.interp(moment, time, record["outn"]) > level
        return 1 if p and not n else -1 if n and not p else 0

    result = []
    for start, end in strobes(time, record["clock"], level):
        applied = float(np.interp(start, time, record["input"]))
        if applied == 0:
            raise MeasurementError(f"strobe at {start * 1e9:.2f} ns has no input")
        wanted = 1 if applied > 0 else -1
        winner, loser = ("outp", "outn") if wanted > 0 else ("outn", "outp")
        delay = None
        if state(start - guard) != wanted:
            rises = crossings(time, record[winner], level, rising=True)
            falls = crossings(time, record[loser], level, rising=False)
            rises, falls = rises[(rises > start) & (rises <= end)], falls[(falls > start) & (falls <= end)]
            if len(rises) and len(falls):
                delay = float(max(rises[0], falls[0]) - start)
        result.append({"start": start, "end": end, "input": applied, "state": state(end - guard),
                       "delay": delay})
    return result


def figures(record, level, strobe_length):
    """Wrong decisions, output and set/reset overlaps, worst decision time and its slack."""
    for name in ("setb", "resetb"):
        if name not in record:
            raise MeasurementError(f"record lacks {name}")
    entries = decisions(record, level)
    wrong = sum(entry["state"] != (1 if entry["input"] > 0 else -1) for entry in entries)
    toggles = [entry for entry in entries if entry["delay"] is not None]
    if not toggles:
        raise MeasurementError("no strobe changed the comparator state")
    worst = max(entry["delay"] for entry in toggles)
    values = {
        "strobes": len(entries),
        "wrong_decisions": wrong,
        "both_low_ns": overlap_time(record["time"], record["outp"], record["outn"], level) * 1e9,
        "set_reset_ns": overlap_time(record["time"], record["setb"], record["resetb"], level) * 1e9,
        "t_decide_ns": worst * 1e9,
        "slack_ns": (strobe_length - worst) * 1e9,
    }
    for name, value in values.items():
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is not a number")
    return values
