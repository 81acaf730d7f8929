"""The sinc3 decimator as the RTL will build it, and the in-band spectrum of its words."""

import math
from dataclasses import dataclass

import numpy as np

from hacmon.spicedata import DataError, read_table

RATE = 1.024e6
FACTOR = 64
WORD_RATE = RATE / FACTOR
BAND = 8e3
LEVELS = 16

# 2^16 modulator samples: 1024 words, 15.6 Hz bins
WORDS = 1024

# words left for the loop to start from integrators at zero
START_WORDS = 4

# Register width of every integrator and comb: 4 code bits + 3 log2(64). The word never exceeds
# 15 * 64^3 = 3,932,160 < 2^22, so it is exact. The integrators grow without bound over a record and
# wrap modulo 2^22 as two's-complement registers do; the combs' differences undo the wrap (Hogenauer).
WIDTH = 22

DC_BINS = 2
LOBE = 1


def taps(factor=FACTOR):
    """Integer sinc3 taps: three boxcars of `factor` ones convolved, summing to factor^3."""
    box = np.ones(factor, dtype=np.int64)
    return np.convolve(np.convolve(box, box), box)


def first_word(factor=FACTOR):
    """Index of the first word whose whole window lies in the record."""
    span = 3 * (factor - 1)
    return max(0, -(-(span - (factor - 1)) // factor))


def record_length(words=WORDS, start=START_WORDS, factor=FACTOR):
    """Codes needed for `start` start-up words and `words` analysed words."""
    return factor * (first_word(factor) + start + words)


def check_codes(codes, levels=LEVELS):
    codes = np.asarray(codes)
    if codes.ndim != 1:
        raise DataError(f"codes must be one record, got shape {codes.shape}")
    if codes.dtype.kind == "f":
        if not np.all(np.isfinite(codes)):
            raise DataError("a code is not a number")
        if np.any(codes != np.round(codes)):
            raise DataError("a code is not an integer")
    elif codes.dtype.kind not in "iu":
        raise DataError(f"codes of type {codes.dtype} are not integers")
    codes = codes.astype(np.int64)
    if len(codes) and (codes.min() < 0 or codes.max() > levels - 1):
        raise DataError(f"code {codes.min() if codes.min() < 0 else codes.max()} outside 0..{levels - 1}")
    return codes


def read_codes(path):
    """Codes from a file of one code a line."""
    table = read_table(path)
    if table.shape[1] != 1:
        raise DataError(f"{path}: {table.shape[1]} columns, expected one code a line")
    return check_codes(table[:, 0])


def sinc3_words(codes, factor=FACTOR, width=WIDTH):
    """Words of the sinc3 decimator by `factor`, in Hogenauer form on `width`-bit registers.

    Word j is taken at code factor j + factor - 1. Words whose window reaches before the first code are
    dropped, so word 0 of the result is the first whole one.
    """
    codes = check_codes(codes)
    first = first_word(factor)
    count = len(codes) // factor - first
    if count < 1:
        raise DataError(f"{len(codes)} codes give no whole sinc3 window of {3 * factor - 2}")
    mask = (1 << width) - 1

    # integrators at the modulator rate
    stage = codes
    for _ in range(3):
        stage = np.cumsum(stage) & mask

    # combs at the word rate
    stage = stage[factor - 1::factor]
    for _ in range(3):
        stage = (stage - np.concatenate(([0], stage[:-1]))) & mask

    return stage[first:first + count]


def words_fs(words, factor=FACTOR, levels=LEVELS):
    """Words in full-scale units: code 0 reads -1 and the top code +1."""
    words = np.asarray(words)
    top = levels - 1
    return (2.0 * words / factor ** 3 - top) / top


def coherent_frequency(target, words=WORDS, word_rate=WORD_RATE, band=BAND):
    """(frequency, cycles) with an odd number of cycles in `words` words, nearest `target`.

    A count whose second or third harmonic folds onto the tone's or DC's bins is passed over for the next
    odd count, so HD2 and HD3 can always be read.
    """
    top = int(band * words / word_rate) - LOBE - 1
    nearest = int(round((target * words / word_rate - 1) / 2)) * 2 + 1
    for offset in range(0, words, 2):
        for cycles in (nearest + offset, nearest - offset):
            if DC_BINS + LOBE <= cycles <= top and _harmonics_clear(cycles, words):
                return cycles * word_rate / words, cycles
    raise DataError(f"no coherent tone near {target} Hz in {words} words")


def _fold(index, count):
    index = index % count
    return min(index, count - index)


def _lobe(centre, count):
    return {_fold(centre + offset, count) for offset in range(-LOBE, LOBE + 1)}


def _harmonics_clear(cycles, count):
    taken = _lobe(cycles, count) | set(range(DC_BINS))
    return all(not (_lobe(order * cycles, count) & taken) for order in (2, 3))


@dataclass
class Spectrum:
    sndr_db: float
    hd2_dbc: float
    hd3_dbc: float
    signal_dbfs: float
    # in-band noise and distortion, mean square in FS^2
    noise_fs2: float


def analyse(values, cycles, word_rate=WORD_RATE, band=BAND):
    """SNDR, HD2, HD3 and signal level of a record of words (full-scale units) holding a coherent tone.

    The tone makes exactly `cycles` cycles in the record. A periodic Hann window keeps that tone and its
    harmonics to three bins each, and its sidelobes fall 18 dB an octave, so a tone that is slightly off
    its bin still leaks nothing measurable into the band. The signal is the tone's three bins, the two
    bins of DC are left out, and every other bin up to `band` is noise and distortion. A harmonic above
    the word rate's Nyquist frequency is read where it folds to. In an undecimated record a harmonic
    above `band` is read at its own bins, outside the band.
    """
    values = np.asarray(values, dtype=float)
    count = len(values)
    if values.ndim != 1:
        raise DataError(f"words must be one record, got shape {values.shape}")
    if count < 64:
        raise DataError(f"{count} words are too few for a spectrum")
    if not np.all(np.isfinite(values)):
        raise DataError("a word is not a number")
    if cycles != int(cycles):
        raise DataError(f"{cycles} cycles is not a coherent tone")
    cycles = int(cycles)
    top = min(int(math.floor(band * count / word_rate)), count // 2)
    if not DC_BINS + LOBE <= cycles <= top - LOBE:
        raise DataError(f"a tone of {cycles} cycles is outside the band's bins {DC_BINS + LOBE}..{top - LOBE}")

    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    bins = np.abs(np.fft.rfft(values * window)) ** 2

    # one-sided mean-square power of each bin
    weight = np.full(len(bins), 2.0)
    weight[0] = 1.0
    if count % 2 == 0:
        weight[-1] = 1.0
    power = weight * bins / (count * np.sum(window ** 2))

    signal_bins = _lobe(cycles, count)
    harmonic_bins = {order: _lobe(order * cycles, count) for order in (2, 3)}
    taken = signal_bins | set(range(DC_BINS))
    for order, found in harmonic_bins.items():
        if found & taken:
            raise DataError(f"harmonic {order} of a tone of {cycles} cycles folds onto the tone or DC")

    in_band = np.arange(top + 1)
    noise_bins = [index for index in in_band if index not in taken]
    signal = sum(power[index] for index in signal_bins)
    noise = float(np.sum(power[noise_bins]))
    if signal <= 0 or noise <= 0:
        raise DataError("no signal or no noise in the band")

    def dbc(order):
        found = sum(power[index] for index in harmonic_bins[order])
        if found <= 0:
            raise DataError(f"harmonic {order} has no power")
        return 10 * math.log10(found / signal)

    return Spectrum(sndr_db=10 * math.log10(signal / noise), hd2_dbc=dbc(2), hd3_dbc=dbc(3),
                    signal_dbfs=10 * math.log10(signal / 0.5), noise_fs2=noise)


def analyse_codes(codes, cycles, words=WORDS, factor=FACTOR):
    """Decimate a code record and analyse its last `words` words."""
    found = sinc3_words(codes, factor)
    if len(found) < words:
        raise DataError(f"{len(codes)} codes give {len(found)} whole words, need {words}")
    return analyse(words_fs(found[-words:], factor), cycles, word_rate=RATE / factor)


def dynamic_range_db(spectrum):
    """Dynamic range from a small tone's spectrum: full-scale sine power over the in-band noise.

    This is the small tone's SNDR less its measured level in dBFS (SNDR at -60 dBFS plus 60 dB, for a
    tone read at exactly -60 dBFS), so it includes the tone's own distortion.
    """
    return spectrum.sndr_db - spectrum.signal_dbfs


def tone(cycles, amplitude_fs, words=WORDS, start=START_WORDS, factor=FACTOR, phase=0.0):
    """Input samples of a coherent tone for a record of record_length(words, start) codes."""
    length = record_length(words, start, factor)
    n = np.arange(length)
    return amplitude_fs * np.sin(2 * np.pi * cycles * n / (words * factor) + phase)
