import numpy as np
import pytest

from hacmon import wake
from hacmon.spicedata import DataError

TIME = np.linspace(0, 40e-6, 40001)
RELEASE = 2e-6
VDDD = 1.2


def exponential(tau, start=RELEASE, final=0.6, initial=0.3):
    return np.where(TIME < start, initial, final + (initial - final) * np.exp(-(TIME - start) / tau))


def valid_from(t_first):
    return np.where(TIME >= t_first, VDDD, 0.0)


def test_exponential_settles_at_known_time():
    # 0.3 V error into a 5 mV band takes tau ln(60)
    tau = 1e-6
    found = wake.wake_time(TIME, {"y1": exponential(tau)}, valid_from(3e-6), RELEASE, VDDD)
    assert found == pytest.approx(tau * np.log(60), rel=0.01)


def test_valid_sets_the_time_when_later():
    found = wake.wake_time(TIME, {"y1": exponential(0.1e-6)}, valid_from(7e-6), RELEASE, VDDD)
    assert found == pytest.approx(5e-6, rel=1e-3)


def test_slowest_common_mode_wins_in_both_orders():
    fast, slow = exponential(0.5e-6), exponential(2e-6)
    first = wake.wake_time(TIME, {"y1": fast, "y2": slow}, valid_from(3e-6), RELEASE, VDDD)
    second = wake.wake_time(TIME, {"y1": slow, "y2": fast}, valid_from(3e-6), RELEASE, VDDD)
    assert first == pytest.approx(2e-6 * np.log(60), rel=0.01)
    assert second == pytest.approx(first)


def test_settling_from_below_and_above():
    rising = exponential(1e-6, initial=0.3)
    falling = exponential(1e-6, initial=0.9)
    assert wake.wake_time(TIME, {"y": rising}, valid_from(3e-6), RELEASE, VDDD) == pytest.approx(
        wake.wake_time(TIME, {"y": falling}, valid_from(3e-6), RELEASE, VDDD), rel=0.01)


def test_never_valid_fails():
    with pytest.raises(DataError):
        wake.wake_time(TIME, {"y1": exponential(1e-6)}, np.zeros_like(TIME), RELEASE, VDDD)


def test_unsettled_at_end_fails():
    ramp = 0.3 + 0.01 * TIME / 1e-6
    with pytest.raises(DataError):
        wake.wake_time(TIME, {"y1": np.where(TIME > 39.9e-6, 0.0, ramp)}, valid_from(3e-6), RELEASE, VDDD)


def test_nan_fails():
    signal = exponential(1e-6)
    signal[100] = np.nan
    with pytest.raises(DataError):
        wake.wake_time(TIME, {"y1": signal}, valid_from(3e-6), RELEASE, VDDD)
