import math

import numpy as np
import pytest

from hacmon import settling
from hacmon.spicedata import DataError

TAU = 20e-9
START = 100e-9


def first_order(step, initial=0.0, points=20001, length=1e-6):
    time = np.linspace(0, length, points)
    rise = np.where(time >= START, 1 - np.exp(-(time - START) / TAU), 0.0)
    return time, initial + step * rise


@pytest.mark.parametrize("step", [0.6, -0.6])
def test_first_order_step_settles_in_ln_2000_tau(step):
    time, value = first_order(step, initial=0.1)
    seconds = settling.settling_time(time, value, START, final=0.1 + step)
    assert seconds == pytest.approx(TAU * math.log(1 / 5e-4), rel=1e-3)


def test_tolerance_scales_the_time():
    time, value = first_order(1.0)
    tight = settling.settling_time(time, value, START, final=1.0, tolerance=5e-4)
    loose = settling.settling_time(time, value, START, final=1.0, tolerance=1e-2)
    assert loose == pytest.approx(TAU * math.log(100), rel=1e-3)
    assert tight > loose


def test_ringing_counts_the_last_exit():
    time = np.linspace(0, 1e-6, 20001)
    after = time - START
    ringing = np.where(after >= 0, 1 - np.exp(-after / TAU) * np.cos(2 * np.pi * after / 40e-9), 0.0)
    seconds = settling.settling_time(time, ringing, START, final=1.0)
    envelope = TAU * math.log(1 / 5e-4)
    assert envelope * 0.9 < seconds <= envelope


def test_final_value_is_the_window_mean():
    time, value = first_order(0.5)
    assert settling.final_value(time, value, 0.9e-6, 1e-6) == pytest.approx(0.5, rel=1e-6)


def test_worst_picks_the_longer_in_either_order():
    assert settling.worst({"fall": 130e-9, "rise": 150e-9}) == ("rise", 150e-9)
    assert settling.worst({"rise": 150e-9, "fall": 130e-9}) == ("rise", 150e-9)
    assert settling.worst({"fall": 170e-9, "rise": 150e-9}) == ("fall", 170e-9)


def test_worst_rejects_nan_and_empty():
    with pytest.raises(DataError):
        settling.worst({})
    with pytest.raises(DataError):
        settling.worst({"fall": float("nan"), "rise": 1e-9})


def test_unsettled_record_fails():
    time, value = first_order(1.0, length=200e-9, points=2001)
    with pytest.raises(settling.Unsettled, match="end of the record"):
        settling.settling_time(time, value, START, final=1.0)


@pytest.mark.parametrize("time, value", [
    ([], []),
    ([0, 1e-9, 2e-9], [0, 1]),
    ([0, 2e-9, 1e-9], [0, 1, 1]),
    ([0, 1e-9, 2e-9], [0, float("nan"), 1]),
])
def test_garbled_input_fails(time, value):
    with pytest.raises(DataError):
        settling.settling_time(time, value, 0.5e-9, final=1.0)


def test_flat_record_has_no_step():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(DataError, match="no step"):
        settling.settling_time(time, np.ones_like(time), START, final=1.0)


def test_start_outside_record_fails():
    time, value = first_order(1.0)
    with pytest.raises(DataError, match="outside"):
        settling.settling_time(time, value, 2e-6, final=1.0)
