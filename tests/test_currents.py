import numpy as np
import pytest

from hacmon import currents
from hacmon.spicedata import DataError


def write_sources(path, values):
    time = np.linspace(0, 6e-6, 61)
    columns = []
    for name in currents.SOURCES:
        columns += [time, np.full_like(time, values[name])]
    np.savetxt(path, np.column_stack(columns))


def test_supplies_read_positive_when_delivering(tmp_path):
    path = tmp_path / "pd.dat"
    write_sources(path, {"vdda": -80e-6, "vddd": -10e-6, "vrefp": -4e-6, "vrefn": 3e-6, "vcm": -1e-6,
                         "bias_ref": 5e-6})
    drawn = currents.averages(path, 1e-6, 6e-6)
    assert drawn["vdda"] == pytest.approx(80.0)
    assert drawn["vrefn"] == pytest.approx(-3.0)
    assert drawn["bias_ref"] == pytest.approx(5.0)
    # VDDD is the logic supply and stays out of the analog total
    assert currents.analog_total(drawn) == pytest.approx(88.0)


def test_missing_source_column_fails(tmp_path):
    path = tmp_path / "pd.dat"
    time = np.linspace(0, 6e-6, 61)
    np.savetxt(path, np.column_stack([time, time * 0] * 5))
    with pytest.raises(DataError):
        currents.averages(path, 1e-6, 6e-6)
