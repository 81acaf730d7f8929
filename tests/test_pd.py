import numpy as np
import pytest

from hacmon import currents
from post_runs import run_post


def write_run(folder, vdda_zero, vdda_full, full_scale_v=0.6):
    time = np.linspace(0, 15e-6, 1501)
    values = {"vdda": np.where(time < 6e-6, -vdda_zero, -vdda_full), "vddd": -1e-6 + 0 * time,
              "vrefp": -0.1e-6 + 0 * time, "vrefn": 0.05e-6 + 0 * time, "vcm": 0 * time,
              "bias_ref": np.where(time > 12e-6, 5e-6, 0.0)}
    columns = []
    for name in currents.SOURCES:
        columns += [time, values[name]]
    np.savetxt(folder / "pd.dat", np.column_stack(columns))
    inp = np.where(time < 6e-6, 0.6, 0.6 + full_scale_v / 2)
    inn = np.where(time < 6e-6, 0.6, 0.6 - full_scale_v / 2)
    np.savetxt(folder / "pd_input.dat", np.column_stack([time, inp, time, inn]))


def run_pd_post(folder):
    result, figures = run_post("pd", folder)
    return result.returncode, figures


@pytest.mark.parametrize("zero, full", [(0.4e-6, 0.7e-6), (0.7e-6, 0.4e-6)])
def test_row_reads_the_worse_window(tmp_path, zero, full):
    write_run(tmp_path, zero, full)
    code, figures = run_pd_post(tmp_path)
    assert code == 0
    # 0.15 uA of references on top of VDDA in either window
    assert figures["ianalog_ua"] == pytest.approx(1e6 * max(zero, full) + 0.15, abs=1e-3)
    assert figures["ianalog_zero_ua"] == pytest.approx(1e6 * zero + 0.15, abs=1e-3)
    assert figures["ianalog_fullscale_ua"] == pytest.approx(1e6 * full + 0.15, abs=1e-3)
    assert figures["ibias_ref_awake_ua"] == pytest.approx(5.0)


def test_half_scale_in_the_full_scale_window_fails(tmp_path):
    write_run(tmp_path, 0.4e-6, 0.7e-6, full_scale_v=0.3)
    code, figures = run_pd_post(tmp_path)
    assert code != 0 and "ianalog_ua" not in figures


def test_missing_input_record_fails(tmp_path):
    write_run(tmp_path, 0.4e-6, 0.7e-6)
    (tmp_path / "pd_input.dat").unlink()
    code, figures = run_pd_post(tmp_path)
    assert code != 0 and not figures
