"""Overload figures: recovery of the mean code, detector resets and the sample grid of a record."""

import numpy as np

from hacmon.codes import LEVELS, level
from hacmon.model import RESET
from hacmon.spicedata import DataError


def sample_grid(edges, period, tolerance=0.05):
    """Sample number of each code edge, counted from the first; a missing number is a sample without a code."""
    edges = np.asarray(edges, dtype=float)
    if len(edges) == 0:
        raise DataError("no code edge")
    position = (edges - edges[0]) / period
    numbers = np.rint(position).astype(int)
    off = np.abs(position - numbers)
    if np.any(off > tolerance):
        raise DataError(f"a code edge lies {np.max(off):.2f} samples off the sample grid")
    if np.any(np.diff(numbers) < 1):
        raise DataError("two code edges fall in one sample")
    return numbers


def codes_by_sample(numbers, found):
    """One entry a sample from the first code to the last, RESET where a sample gave no code."""
    codes = np.full(numbers[-1] + 1, RESET, dtype=int)
    codes[numbers] = found
    return codes


def resets(codes):
    """Samples without a code."""
    return int(np.count_nonzero(np.asarray(codes) == RESET))


def _windows(codes, inputs_fs, first, window):
    codes, inputs_fs = np.asarray(codes), np.asarray(inputs_fs, dtype=float)
    if len(codes) != len(inputs_fs):
        raise DataError(f"{len(codes)} codes against {len(inputs_fs)} inputs")
    if np.any((codes != RESET) & ((codes < 0) | (codes >= LEVELS))):
        raise DataError("a code is out of range")
    present = np.nonzero(codes != RESET)[0]
    starts = [j for j in range(len(present) - window + 1) if present[j] >= first]
    if first < 0 or not starts:
        raise DataError(f"no {window}-code window from sample {first} in {len(codes)} samples")
    return present, starts


def recovery(codes, inputs_fs, first, window=16, tolerance_pct=1.0):
    """Samples from `first` until every later `window`-code mean lies within the tolerance of its input.

    codes holds one entry a sample. A sample spent in reset (RESET) gives no code, so a window takes
    the next `window` codes and the inputs of their samples. A single window is not enough, because a
    loop that swings between the end codes can average to the input by chance. Returns None when the
    last window of the record is still outside.
    """
    present, starts = _windows(codes, inputs_fs, first, window)
    levels = level(np.asarray(codes)[present])
    inputs = np.asarray(inputs_fs, dtype=float)[present]
    recovered = None
    for start in starts:
        error = 100 * (np.mean(levels[start:start + window]) - np.mean(inputs[start:start + window]))
        if abs(error) > tolerance_pct:
            recovered = None
        elif recovered is None:
            recovered = present[start] - first
    return recovered


def recovery_figure(codes, inputs_fs, first, window=16, tolerance_pct=1.0):
    """recovery(), or one more than the largest count the record could show when it never recovers."""
    samples = recovery(codes, inputs_fs, first, window, tolerance_pct)
    if samples is not None:
        return samples
    present, starts = _windows(codes, inputs_fs, first, window)
    return int(present[starts[-1]] - first + 1)
