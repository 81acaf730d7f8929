"""Capacitances from the charge of single bottom-plate steps, and the spread of matched units."""

import numpy as np

MIN_STEP_V = 0.01


class MeasurementError(ValueError):
    pass


def step_time(time, voltage):
    """Time at which a node that steps once crosses halfway between its first and last values."""
    first, last = float(voltage[0]), float(voltage[-1])
    if abs(last - first) < MIN_STEP_V:
        raise MeasurementError(f"node moves only {last - first:.3g} V over the record")
    level = 0.5 * (first + last)
    above = voltage >= level
    index = np.nonzero(above[:-1] != above[1:])[0]
    if index.size != 1:
        raise MeasurementError(f"node crosses its mid level {index.size} times, expected once")
    i = index[0]
    return float(time[i] + (level - voltage[i]) * (time[i + 1] - time[i]) / (voltage[i + 1] - voltage[i]))


def charge(time, current, start, end):
    """Integral of the current from start to end, trapezoidal, with interpolated ends."""
    if not time[0] <= start < end <= time[-1]:
        raise MeasurementError(f"window {start:.4g} to {end:.4g} s lies outside the record")
    inside = (time > start) & (time < end)
    t = np.concatenate(([start], time[inside], [end]))
    i = np.concatenate(([np.interp(start, time, current)], current[inside], [np.interp(end, time, current)]))
    return float(np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(t)))


def capacitances(time, current, steps, lead, span):
    """Capacitance of each bottom plate in `steps` {name: voltage} from the current of the held top.

    Each node steps once. Its window opens `lead` before its step and closes `span` after it, and
    the capacitance is the window's charge over the node's change across the window. Windows on one
    current must not overlap, because a charge would then be counted twice.
    """
    if not steps:
        raise MeasurementError("no steps to measure")
    windows = []
    values = {}
    for name, voltage in steps.items():
        moment = step_time(time, voltage)
        start, end = moment - lead, moment + span
        change = float(np.interp(end, time, voltage) - np.interp(start, time, voltage))
        if abs(change) < MIN_STEP_V:
            raise MeasurementError(f"{name}: step of only {change:.3g} V inside its window")
        value = charge(time, current, start, end) / change
        if value <= 0:
            raise MeasurementError(f"{name}: charge and step have opposite signs")
        values[name] = value
        windows.append((start, end, name))

    windows.sort()
    for (_, end, name), (start, _, following) in zip(windows, windows[1:]):
        if start < end:
            raise MeasurementError(f"windows of {name} and {following} overlap")
    return values


def spread(groups):
    """Sigma of a unit about the mean of its own group, relative to that mean, pooled over the groups."""
    squares = 0.0
    freedom = 0
    for group in groups:
        values = np.asarray(group, dtype=float)
        if values.size < 2:
            raise MeasurementError("a group needs two units or more")
        mean = values.mean()
        if not mean > 0:
            raise MeasurementError("units must be positive")
        squares += float(np.sum((values / mean - 1.0) ** 2))
        freedom += values.size - 1
    if freedom == 0:
        raise MeasurementError("no groups")
    return (squares / freedom) ** 0.5
