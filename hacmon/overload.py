"""Overload figures: input below ground and recovery of the mean code."""

import numpy as np

from hacmon.codes import level
from hacmon.spicedata import DataError


def sample_inputs(time, differential, edges, period):
    """Mean differential input over the sample before each code edge."""
    values = []
    for edge in edges:
        inside = (time > edge - period) & (time <= edge)
        if not np.any(inside):
            raise DataError(f"no input point in the sample before {edge:.4g} s")
        values.append(np.mean(differential[inside]))
    return np.array(values)


def recovery(codes, inputs_fs, first, window=16, tolerance_pct=1.0):
    """Samples from `first` until every later `window`-code mean lies within the tolerance of its input.

    A single window is not enough, because a loop that swings between the end codes can average to
    the input by chance. Returns None when the last window of the record is still outside.
    """
    codes, inputs_fs = np.asarray(codes), np.asarray(inputs_fs, dtype=float)
    if len(codes) != len(inputs_fs):
        raise DataError(f"{len(codes)} codes against {len(inputs_fs)} inputs")
    if first < 0 or first + window > len(codes):
        raise DataError(f"a {window}-code window from code {first} runs past {len(codes)} codes")
    levels = level(codes)
    recovered = None
    for start in range(first, len(codes) - window + 1):
        error = 100 * (np.mean(levels[start:start + window]) - np.mean(inputs_fs[start:start + window]))
        if abs(error) > tolerance_pct:
            recovered = None
        elif recovered is None:
            recovered = start - first
    return recovered


def rail_codes(codes, levels=16):
    """Codes at either end of the range."""
    codes = np.asarray(codes)
    return int(np.count_nonzero((codes == 0) | (codes == levels - 1)))
