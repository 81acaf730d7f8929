import numpy as np
import pytest

from hacmon import codes, model, sinad
from hacmon.spicedata import DataError

RATE = 1.024e6
TONE = 4000.0


def ideal_record(count=288, amplitude_dbfs=-1.0):
    n = np.arange(count)
    u = 10 ** (amplitude_dbfs / 20) * np.sin(2 * np.pi * TONE * n / RATE)
    return codes.level(model.run(model.Loop(), u))


def test_sinc3_unity_dc_and_length():
    taps = sinad.sinc3(16)
    assert len(taps) == 46
    assert np.sum(taps) == pytest.approx(1.0)


def test_decimate_keeps_whole_windows_only():
    indices, _ = sinad.decimate(np.zeros(288), 16, first_whole=32)
    assert indices[0] - 45 >= 32
    assert indices[-1] == 287
    assert len(indices) == 14


def test_fit_sine_known_amplitude():
    t = np.arange(40) / 64e3
    amplitude, residual = sinad.fit_sine(t, 0.3 + 0.5 * np.sin(2 * np.pi * TONE * t + 0.4), TONE)
    assert amplitude == pytest.approx(0.5, rel=1e-9)
    assert np.max(np.abs(residual)) < 1e-12


def test_sinad_known_noise():
    # a long record, so the fit takes a negligible share of the noise
    count = 16 * 2000
    rng = np.random.default_rng(1)
    n = np.arange(count)
    record = 0.5 * np.sin(2 * np.pi * TONE * n / RATE) + 1e-3 * rng.standard_normal(count)
    taps = sinad.sinc3(16)
    droop = np.abs(np.sum(taps * np.exp(-2j * np.pi * TONE / RATE * np.arange(len(taps)))))
    expected = 10 * np.log10((0.5 * droop) ** 2 / 2 / (1e-3 ** 2 * np.sum(taps ** 2)))
    assert sinad.sinad_db(record, RATE, TONE, 16, 32) == pytest.approx(expected, abs=0.75)


def test_ideal_record_reaches_75_db():
    assert sinad.sinad_db(ideal_record(), RATE, TONE, 16, 32) >= 75


def test_cold_start_filtering_fails_the_row():
    # filtering only the kept 256 codes lets the filter's start-up into the fit
    kept = ideal_record()[32:]
    filtered = np.convolve(kept, sinad.sinc3(16))[:len(kept)]
    indices = np.arange(15, len(kept), 16)
    amplitude, residual = sinad.fit_sine((indices + 32) / RATE, filtered[indices], TONE)
    assert 10 * np.log10(amplitude ** 2 / 2 / np.mean(residual ** 2)) < 65


def test_sinad_short_record_fails():
    with pytest.raises(DataError):
        sinad.sinad_db(np.zeros(60), RATE, TONE, 16, 32)


def test_sinad_nan_fails():
    record = ideal_record()
    record[200] = np.nan
    with pytest.raises(DataError):
        sinad.sinad_db(record, RATE, TONE, 16, 32)
