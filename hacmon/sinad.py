"""SINAD of a modulator record: sinc3 decimation and a sine fit at the known frequency."""

import numpy as np

from hacmon.spicedata import DataError


def sinc3(length):
    """Taps of the sinc3 filter that decimates by `length`, unity gain at DC."""
    box = np.ones(length) / length
    return np.convolve(np.convolve(box, box), box)


def decimate(samples, factor, first_whole=0):
    """Filter the whole record with sinc3 and keep every `factor`-th output.

    Only outputs whose whole window lies at or after sample `first_whole` are returned, with their indices,
    so the settling samples feed the filter but no output depends on the filter's start-up.
    """
    samples = np.asarray(samples, dtype=float)
    taps = sinc3(factor)
    filtered = np.convolve(samples, taps)[:len(samples)]
    indices = np.arange(factor - 1, len(samples), factor)
    whole = indices - (len(taps) - 1) >= first_whole
    return indices[whole], filtered[indices[whole]]


def fit_sine(times, values, frequency):
    """Least-squares fit of offset + a cos + b sin at `frequency`; returns amplitude and residual."""
    values = np.asarray(values, dtype=float)
    if len(values) < 5:
        raise DataError(f"{len(values)} points are too few for a sine fit")
    if not np.all(np.isfinite(values)):
        raise DataError("non-finite values in the record")
    phase = 2 * np.pi * frequency * np.asarray(times)
    basis = np.column_stack([np.ones_like(phase), np.cos(phase), np.sin(phase)])
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    residual = values - basis @ coefficients
    amplitude = np.hypot(coefficients[1], coefficients[2])
    return amplitude, residual


def sinad_db(samples, sample_rate, frequency, factor, settle):
    """SINAD of the decimated record against a fitted sine, in dB."""
    indices, words = decimate(samples, factor, first_whole=settle)
    amplitude, residual = fit_sine(indices / sample_rate, words, frequency)
    noise = np.mean(residual ** 2)
    signal = amplitude ** 2 / 2
    if noise <= 0:
        raise DataError("zero residual: the record cannot be a modulator output")
    return 10 * np.log10(signal / noise)
