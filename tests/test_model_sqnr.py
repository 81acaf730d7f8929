import math

import numpy as np
import pytest

from hacmon import codes, model, spectrum

OSR = 64
BITS = 4
STEP = 2 / 15
AMPLITUDE_DBFS = -6.0

# Textbook peak SQNR of a second-order loop, 6.02 N + 1.76 - 12.9 + 50 log10(OSR), takes a full-scale
# sine of 2^N / 2 steps. Our 16 levels span -1 to +1, which is 15 / 2 steps, so our full scale is
# 20 log10(16 / 15) = 0.56 dB lower: 102.7 dB at 0 dBFS and 96.7 dB at -6 dBFS.
TEXTBOOK_DB = (6.02 * BITS + 1.76 - 10 * math.log10(math.pi ** 4 / 5) + 50 * math.log10(OSR)
               - 20 * math.log10(16 / 15) + AMPLITUDE_DBFS)


@pytest.fixture(scope="module")
def records():
    # k = 4 and g = 0 make the NTF (1 - z^-1)^2 with no noise shaping in the quantizer
    loop = model.Loop(k=4.0, g=0.0, swing=100.0, overload_run=None)
    _, cycles = spectrum.coherent_frequency(1000)
    u = np.array([spectrum.tone(cycles, 10 ** (AMPLITUDE_DBFS / 20), phase=phase) for phase in (0.0, 1.0, 2.0)])
    return cycles, model.run(loop, u)


def test_textbook_value():
    assert TEXTBOOK_DB == pytest.approx(96.70, abs=0.01)


def test_sqnr_in_a_brick_wall_band(records):
    # the codes themselves, every bin up to 8 kHz of the 1.024 MHz spectrum
    cycles, rows = records
    for row in rows:
        found = spectrum.analyse(codes.level(row[-OSR * spectrum.WORDS:]), cycles, word_rate=spectrum.RATE)
        assert found.signal_dbfs == pytest.approx(AMPLITUDE_DBFS, abs=0.01)
        assert found.sndr_db == pytest.approx(TEXTBOOK_DB, abs=3.0)


def test_sqnr_of_the_sinc3_words(records):
    # Through the decimator the noise is that of white quantization error through (1 - z^-1)^2 and the
    # sinc3 taps, aliases included: 8.28e-12 FS^2, 5.1 dB under the brick-wall band's 2.69e-11,
    # because the droop takes most of the noise near 8 kHz.
    cycles, rows = records
    shaped = np.convolve(spectrum.taps(), [1, -2, 1]) / OSR ** 3
    noise = STEP ** 2 / 12 * np.sum(shaped ** 2)
    frequency = cycles / spectrum.WORDS
    droop = (math.sin(math.pi * frequency) / (OSR * math.sin(math.pi * frequency / OSR))) ** 3
    expected = AMPLITUDE_DBFS + 20 * math.log10(droop) - 10 * math.log10(noise / 0.5)
    for row in rows:
        found = spectrum.analyse_codes(row, cycles)
        assert 10 * math.log10(found.noise_fs2 / noise) == pytest.approx(0.0, abs=1.0)
        assert found.sndr_db == pytest.approx(expected, abs=1.0)
        assert found.sndr_db - TEXTBOOK_DB == pytest.approx(5.1, abs=1.0)
