import numpy as np
import pytest

from hacmon import supply
from hacmon.spicedata import DataError


def test_average_of_square_wave():
    time = np.linspace(0, 4e-6, 4001)
    current = np.where((time % 1e-6) < 0.25e-6, 40e-6, 0.0)
    assert supply.average(time, current, 0, 4e-6) == pytest.approx(10e-6, rel=0.01)


def test_average_window_only():
    time = np.linspace(0, 2e-6, 2001)
    current = np.where(time < 1e-6, 5e-6, 1e-6)
    assert supply.average(time, current, 1.2e-6, 2e-6) == pytest.approx(1e-6, rel=1e-6)
    assert supply.average(time, current, 0, 0.8e-6) == pytest.approx(5e-6, rel=1e-6)


def test_average_outside_record_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(DataError):
        supply.average(time, np.ones(11), 0, 2e-6)
    with pytest.raises(DataError):
        supply.average(time, np.ones(11), 0.5e-6, 0.5e-6)


def test_total_drawn_counts_sunk_and_sourced():
    assert supply.total_drawn({"vdda": 80e-6, "vrefn": -3e-6, "vrefp": 4e-6}) == pytest.approx(87e-6)
    assert supply.total_drawn({"vrefp": 4e-6, "vrefn": -3e-6, "vdda": 80e-6}) == pytest.approx(87e-6)
