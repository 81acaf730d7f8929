import numpy as np
import pytest

from hacmon import wake
from hacmon.spicedata import DataError

TICK = wake.TICK
SAMPLE = wake.SAMPLE
RELEASE = 2e-6
VDDD = 1.2
TIME = np.arange(0, 40e-6, TICK / 8)


def exponential(tau, final=0.6, initial=0.3):
    return np.where(TIME < RELEASE, initial, final + (initial - final) * np.exp(-(TIME - RELEASE) / tau))


def switching_spikes(amplitude=20e-3):
    # a spike in the first quarter tick after every CLK16 edge, clear of the reading tick
    position = np.mod(TIME - RELEASE, TICK / 2)
    return np.where(position < TICK / 8, amplitude, 0.0)


def valid_wave(first_sample):
    # high from tick 6.5 to 8.0 of every sample from `first_sample` after release on
    phase = np.mod(TIME - RELEASE, SAMPLE) / TICK
    sample = np.floor((TIME - RELEASE) / SAMPLE)
    return np.where((TIME > RELEASE) & (sample >= first_sample) & (phase >= 6.5) & (phase < 8.0), VDDD, 0.0)


def measure(common, first_sample=3):
    valid = valid_wave(first_sample)
    instants = wake.reading_times(TIME, valid, VDDD, RELEASE)
    readings = {name: np.interp(instants, TIME, signal) for name, signal in common.items()}
    first_valid = wake.first_rise(TIME, valid, VDDD / 2, RELEASE)
    return wake.wake_time(instants, readings, first_valid, RELEASE)


def test_reading_grid_sits_at_tick_15_9():
    instants = wake.reading_times(TIME, valid_wave(3), VDDD, RELEASE)
    phase = np.mod(instants - RELEASE, SAMPLE) / TICK
    assert np.allclose(phase, 15.9, atol=0.1)
    assert instants[0] - RELEASE < SAMPLE
    assert np.allclose(np.diff(instants), SAMPLE)


def test_exponential_with_spikes_settles_at_tau_ln_ratio():
    # 0.3 V into a 5 mV band takes tau ln(60), read on the next sample's reading tick
    tau = 1e-6
    found = measure({"y1": exponential(tau) + switching_spikes()})
    exact = tau * np.log(60)
    assert exact <= found <= exact + SAMPLE


def test_spikes_alone_do_not_count_as_unsettled():
    flat = 0.6 + switching_spikes(20e-3)
    assert measure({"y1": flat}, first_sample=2) == pytest.approx(
        wake.first_rise(TIME, valid_wave(2), VDDD / 2, RELEASE) - RELEASE)


def test_valid_sets_the_time_when_later():
    found = measure({"y1": exponential(0.1e-6)}, first_sample=5)
    assert found == pytest.approx(5 * SAMPLE + 6.5 * TICK, rel=1e-3)


def test_slowest_common_mode_wins_in_both_orders():
    fast, slow = exponential(0.5e-6), exponential(2e-6)
    first = measure({"y1": fast, "y2": slow})
    second = measure({"y1": slow, "y2": fast})
    exact = 2e-6 * np.log(60)
    assert exact <= first <= exact + SAMPLE
    assert second == pytest.approx(first)


def test_settling_from_below_and_above():
    rising = measure({"y": exponential(1e-6, initial=0.3)})
    falling = measure({"y": exponential(1e-6, initial=0.9)})
    assert rising == pytest.approx(falling)


def test_a_factor_of_two_in_tau_shows():
    assert measure({"y": exponential(2e-6)}) > 1.6 * measure({"y": exponential(1e-6)})


def test_never_valid_fails():
    with pytest.raises(DataError):
        wake.reading_times(TIME, np.zeros_like(TIME), VDDD, RELEASE)


def test_unsettled_at_end_fails():
    ramp = 0.3 + 10e-3 * np.maximum(TIME - RELEASE, 0) / 1e-6
    with pytest.raises(DataError):
        measure({"y1": ramp})


def test_nan_reading_fails():
    instants = np.arange(RELEASE, RELEASE + 30 * SAMPLE, SAMPLE)
    readings = np.full(30, 0.6)
    readings[12] = np.nan
    with pytest.raises(DataError):
        wake.wake_time(instants, {"y1": readings}, RELEASE + SAMPLE, RELEASE)


def test_short_record_fails():
    instants = np.arange(RELEASE, RELEASE + 10 * SAMPLE, SAMPLE)
    with pytest.raises(DataError):
        wake.wake_time(instants, {"y1": np.full(10, 0.6)}, RELEASE + SAMPLE, RELEASE)


def test_code_shift_known_answer_and_sign():
    # a code of 12 is level 9/15 and 11 is level 7/15, so the shift is 2/15 of full scale
    found = np.array([12] * 16 + [11] * 16)
    assert wake.code_shift(found) == pytest.approx(100 * 2 / 15)
    assert wake.code_shift(found[::-1]) == pytest.approx(-100 * 2 / 15)


def test_code_shift_reads_only_its_windows():
    found = np.array([7, 8] * 8 + [8] * 16 + [0] * 10)
    # levels -1/15 and +1/15 average to zero, the 8s sit at 1/15, and the trailing zeros are ignored
    assert wake.code_shift(found) == pytest.approx(-100 / 15)


def test_code_shift_short_record_fails():
    with pytest.raises(DataError):
        wake.code_shift(np.full(31, 8))


def test_code_shift_garbled_code_fails():
    found = np.full(32, 8)
    found[5] = 16
    with pytest.raises(DataError):
        wake.code_shift(found)
    found[5] = -1
    with pytest.raises(DataError):
        wake.code_shift(found)
