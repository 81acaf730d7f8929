import math
from pathlib import Path

import numpy as np
import pytest

from hacmon import spectrum
from hacmon.spicedata import DataError

CASES = Path(__file__).resolve().parent / "cases"


def sine(count, cycles, amplitude, phase=0.3):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(count) / count + phase)


# decimator

def test_words_equal_the_convolution_bit_for_bit():
    rng = np.random.default_rng(7)
    for length in (192, 1000, 2 ** 16 + 37):
        codes = rng.integers(0, 16, length)
        words = spectrum.sinc3_words(codes)
        reference = np.convolve(codes, spectrum.taps())[63::64][2:]
        assert len(words) == length // 64 - 2
        assert np.array_equal(words, reference[:len(words)])


def test_full_scale_record_wraps_the_integrators_not_the_words():
    # the third integrator passes 2^22 within a few hundred codes of 15
    words = spectrum.sinc3_words(np.full(2 ** 16, 15))
    assert np.all(words == 15 * 64 ** 3)
    assert 15 * 64 ** 3 < 2 ** spectrum.WIDTH


def test_constant_code_gives_the_constant_word():
    words = spectrum.sinc3_words(np.full(64 * 20, 7))
    assert len(words) == 18
    assert np.all(words == 7 * 262144)


def test_words_in_full_scale_units():
    assert spectrum.words_fs([0, 15 * 64 ** 3]) == pytest.approx([-1.0, 1.0])
    assert spectrum.words_fs([5 * 64 ** 3]) == pytest.approx([-1 / 3])


def test_first_word_and_record_length():
    assert spectrum.first_word(64) == 2
    assert spectrum.record_length(1024, 4) == 64 * 1030
    assert len(spectrum.sinc3_words(np.zeros(spectrum.record_length(1024, 4), dtype=int))) == 1028


@pytest.mark.parametrize("codes", [
    np.array([3.0] * 200 + [np.nan] * 10),
    np.array([3.5] * 300),
    np.array([3] * 299 + [16]),
    np.array([-1] + [3] * 299),
    np.zeros(150, dtype=int),
    np.zeros((2, 300), dtype=int),
    np.array(["3"] * 300),
])
def test_bad_codes_fail(codes):
    with pytest.raises(DataError):
        spectrum.sinc3_words(codes)


def test_garbled_case_file_fails():
    with pytest.raises(DataError):
        spectrum.read_codes(CASES / "spectrum_codes_garbled.txt")
    with pytest.raises(DataError):
        spectrum.read_codes(CASES / "no_such_codes.txt")


def test_codes_from_a_file(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("3\n15\n0\n")
    assert list(spectrum.read_codes(path)) == [3, 15, 0]


# spectrum

def test_sndr_of_sine_in_white_noise():
    count, sigma = 4096, 1e-3
    rng = np.random.default_rng(3)
    values = sine(count, 257, 0.5) + sigma * rng.standard_normal(count)
    expected = 10 * math.log10(0.125 / sigma ** 2)
    assert spectrum.analyse(values, 257).sndr_db == pytest.approx(expected, abs=0.5)
    # half the bins in a 4 kHz band, so 3 dB less noise
    assert spectrum.analyse(values, 257, band=4e3).sndr_db == pytest.approx(expected + 3.01, abs=0.5)


def test_signal_level_in_dbfs():
    found = spectrum.analyse(sine(1024, 65, 0.5) + 1e-6 * np.cos(np.arange(1024)), 65)
    assert found.signal_dbfs == pytest.approx(-6.02, abs=0.01)


@pytest.mark.parametrize("cycles", [65, 403])
@pytest.mark.parametrize("hd2, hd3", [(-60.0, -70.0), (-70.0, -60.0)])
def test_second_and_third_harmonic(cycles, hd2, hd3):
    # 403 cycles puts both harmonics above 8 kHz, where they fold back into the band
    count = 1024
    rng = np.random.default_rng(5)
    values = (sine(count, cycles, 0.5) + sine(count, 2 * cycles, 0.5 * 10 ** (hd2 / 20), 1.1)
              + sine(count, 3 * cycles, 0.5 * 10 ** (hd3 / 20), 2.0) + 1e-7 * rng.standard_normal(count))
    found = spectrum.analyse(values, cycles)
    assert found.hd2_dbc == pytest.approx(hd2, abs=0.5)
    assert found.hd3_dbc == pytest.approx(hd3, abs=0.5)
    expected = -10 * math.log10(10 ** (hd2 / 10) + 10 ** (hd3 / 10))
    assert found.sndr_db == pytest.approx(expected, abs=0.5)


def test_dc_is_not_noise():
    values = 0.2 + sine(1024, 65, 0.5) + 1e-5 * np.random.default_rng(2).standard_normal(1024)
    assert spectrum.analyse(values, 65).sndr_db == pytest.approx(10 * math.log10(0.125 / 1e-10), abs=0.5)


def test_dynamic_range_of_a_small_tone():
    count, sigma = 4096, 1e-5
    values = sine(count, 257, 1e-3) + sigma * np.random.default_rng(4).standard_normal(count)
    found = spectrum.analyse(values, 257)
    assert found.signal_dbfs == pytest.approx(-60.0, abs=0.01)
    assert spectrum.dynamic_range_db(found) == pytest.approx(10 * math.log10(0.5 / sigma ** 2), abs=0.5)


def test_coherent_frequency():
    frequency, cycles = spectrum.coherent_frequency(4000)
    assert cycles % 2 == 1 and abs(cycles - 256) <= 2
    assert frequency == pytest.approx(cycles * 15.625)
    # 341 cycles has its second harmonic fold next to the tone, so a neighbour is taken
    _, cycles = spectrum.coherent_frequency(341 * 15.625)
    assert cycles in (339, 343)
    spectrum.analyse(sine(1024, cycles, 0.5) + 1e-6 * np.cos(np.arange(1024)), cycles)


def test_coded_tone_through_the_decimator():
    _, cycles = spectrum.coherent_frequency(1000)
    u = spectrum.tone(cycles, 0.5)
    codes = np.clip(np.floor((u + 1) * 7.5 + 0.5 + np.random.default_rng(9).uniform(-0.5, 0.5, len(u))), 0, 15)
    found = spectrum.analyse_codes(codes.astype(int), cycles)
    assert found.signal_dbfs == pytest.approx(-6.02, abs=0.2)


@pytest.mark.parametrize("values, cycles", [
    (np.r_[np.ones(500), np.nan, np.ones(523)], 65),
    (np.ones(40), 5),
    (np.ones(1024), 65.5),
    (np.ones(1024), 1),
    (np.ones(1024), 512),
    (np.zeros(1024), 65),
    (np.ones((2, 1024)), 65),
    (sine(1024, 341, 0.5) + 1e-6 * np.cos(np.arange(1024)), 341),
])
def test_bad_words_fail(values, cycles):
    with pytest.raises(DataError):
        spectrum.analyse(values, cycles)


def test_short_code_record_fails():
    with pytest.raises(DataError):
        spectrum.analyse_codes(np.zeros(64 * 500, dtype=int), 65)
