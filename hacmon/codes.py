"""Output codes of the modulator, read from simulated waveforms."""

import numpy as np

from hacmon.spicedata import DataError

LEVELS = 16
FULL_SCALE_V = 0.6


def level(code):
    """Quantizer output level in full-scale units, v = (2 code - 15) / 15."""
    code = np.asarray(code)
    return (2.0 * code - (LEVELS - 1)) / (LEVELS - 1)



def differential_fs(data, positive, negative, instants):
    """A differential pair of a record at `instants`, in full-scale units."""
    return np.interp(instants, data["time"], data[positive] - data[negative]) / FULL_SCALE_V

def rising_edges(time, signal, threshold):
    """Times where `signal` crosses `threshold` upward, linearly interpolated."""
    above = signal > threshold
    starts = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (threshold - signal[starts]) / (signal[starts + 1] - signal[starts])
    return time[starts] + fraction * (time[starts + 1] - time[starts])


def sample_codes(data, vddd, delay, bits=("code3", "code2", "code1", "code0"), strobe="valid"):
    """Codes read `delay` seconds after each VALID rising edge, MSB first in `bits`."""
    threshold = vddd / 2
    edges = rising_edges(data["time"], data[strobe], threshold)
    edges = edges[edges + delay <= data["time"][-1]]
    if len(edges) == 0:
        raise DataError("no VALID edge in the record")

    codes = np.zeros(len(edges), dtype=int)
    for bit in bits:
        value = np.interp(edges + delay, data["time"], data[bit])
        undecided = np.abs(value - threshold) < 0.25 * vddd
        if np.any(undecided):
            raise DataError(f"{bit} is between levels at {np.count_nonzero(undecided)} strobes")
        codes = 2 * codes + (value > threshold)
    return edges, codes


def mean_code_error(codes, input_fs, settle, count):
    """Mean output level minus the input over `count` codes after `settle`, in % of full scale."""
    codes = np.asarray(codes)
    if len(codes) < settle + count:
        raise DataError(f"{len(codes)} codes, need {settle + count}")
    kept = level(codes[settle:settle + count])
    return 100.0 * (np.mean(kept) - input_fs)


def window_term(y1_fs, settle, count, c1):
    """The first integrator's change over the window, (y1 at its end - y1 at its start) / (c1 count), in % FS.

    Over the window the loop gives sum(u - v) = (y1[end] - y1[start]) / c1, so this is what a mean code
    differs from the mean input by with no error in the circuit. y1_fs[n] is read in sample n before
    that sample's charge is integrated, so the window needs one reading past its last code.
    """
    y1_fs = np.asarray(y1_fs, dtype=float)
    if len(y1_fs) < settle + count + 1:
        raise DataError(f"{len(y1_fs)} y1 readings, need {settle + count + 1}")
    if not np.all(np.isfinite(y1_fs[settle:settle + count + 1])):
        raise DataError("a y1 reading is not a number")
    return 100.0 * (y1_fs[settle + count] - y1_fs[settle]) / (c1 * count)
