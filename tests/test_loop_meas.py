import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from hacmon.quantizer_meas import (MeasurementError, loop_inputs, pair_ratio_bounds, path_gains,
                                   whole_conversions)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LSB = 0.016


def fit_case(gains, count=24, offset=2e-3, seed=5):
    """Inputs and first-trial top plates that carry minus k a_i of each input, in CDAC steps."""
    generator = np.random.default_rng(seed)
    inputs, tops = [], []
    for _ in range(count):
        values = {name: float(generator.uniform(-0.6, 0.6)) for name in ("y1", "y2", "u")}
        inputs.append(values)
        tops.append(offset - sum(gains[name] * values[name] for name in values) * 15 * LSB / 2)
    return inputs, tops


def strobes(g, count=200, seed=7):
    """Conversions of four strobes each, decided as the crossed pairs decide: CMP high when t + g r < 0."""
    generator = np.random.default_rng(seed)
    result = []
    for _ in range(count // 4):
        tops = list(generator.uniform(-0.03, 0.03, 4))
        residues = list(generator.uniform(-0.006, 0.006, 4))
        decisions = [int(t + g * r < 0) for t, r in zip(tops, residues)]
        result.append({"trial_tops": tops, "trial_res": residues, "decisions": decisions})
    return result


def test_path_gains_of_unequal_paths():
    gains, rms = path_gains(*fit_case({"y1": 1.5, "y2": 1.2, "u": 0.75}), LSB)
    assert gains["y1"] == pytest.approx(1.5, abs=1e-6)
    assert gains["y2"] == pytest.approx(1.2, abs=1e-6)
    assert gains["u"] == pytest.approx(0.75, abs=1e-6)
    assert rms == pytest.approx(0.0, abs=1e-9)


def test_path_gains_of_a_top_plate_carrying_plus_the_sum_are_negative():
    gains, _ = path_gains(*fit_case({"y1": -1.5, "y2": 1.2, "u": 0.75}), LSB)
    assert gains["y1"] == pytest.approx(-1.5, abs=1e-6)


def test_path_gains_need_independent_inputs_and_enough_conversions():
    inputs, tops = fit_case({"y1": 1.5, "y2": 1.5, "u": 0.75})
    for values in inputs:
        values["y2"] = values["y1"]
    with pytest.raises(MeasurementError):
        path_gains(inputs, tops, LSB)
    with pytest.raises(MeasurementError):
        path_gains(inputs[:4], tops[:4], LSB)
    with pytest.raises(MeasurementError):
        path_gains(inputs, tops[:-1], LSB)


def test_loop_inputs_read_held_and_sampled_values():
    # y1 steps from 0.12 to 0.03 FS between the start edge and the sampling edge
    time = np.arange(0, 2e-6, 1e-9)
    record = {"time": time, "vrefp": np.full_like(time, 0.9), "vrefn": np.full_like(time, 0.3)}
    record["ffs"] = np.where((time > 0.5e-6) & (time < 0.6e-6), 1.2, 0.0)
    record["toprst"] = np.where((time > 0.55e-6) & (time < 1.5e-6), 0.0, 1.2)
    y1 = np.where(time < 0.52e-6, 0.12, 0.03) * 0.6
    for name, value in (("y1", y1), ("y2", -0.2 * 0.6 + 0 * time), ("u", 0.5 * 0.6 + 0 * time)):
        record[f"{name}p"] = 0.6 + value / 2
        record[f"{name}n"] = 0.6 - value / 2
    found = loop_inputs(record, [{"first_strobe": 0.7e-6}])
    assert found[0]["held"]["y1"] == pytest.approx(0.12, abs=1e-6)
    assert found[0]["sampled"]["y1"] == pytest.approx(0.03, abs=1e-6)
    assert found[0]["sampled"]["y2"] == pytest.approx(-0.2, abs=1e-6)
    assert found[0]["held"]["u"] == pytest.approx(0.5, abs=1e-6)
    with pytest.raises(MeasurementError, match="toprst"):
        loop_inputs(record, [{"first_strobe": 0.54e-6}])
    del record["toprst"]
    with pytest.raises(MeasurementError, match="toprst"):
        loop_inputs(record, [{"first_strobe": 0.7e-6}])


def test_pair_ratio_bounds_bracket_the_ratio():
    low, high, misfits = pair_ratio_bounds(strobes(3.3))
    assert low < 3.3 < high
    assert high - low < 0.3
    assert misfits == 0


def test_pair_ratio_of_the_wrong_sign_is_told_apart():
    low, high, _ = pair_ratio_bounds(strobes(-3.3))
    assert low < -3.3 < high


def test_a_contradicting_strobe_is_counted():
    found = strobes(4.2)
    found[3]["trial_tops"][1] = 0.02
    found[3]["trial_res"][1] = 0.001
    found[3]["decisions"][1] = 1
    low, high, misfits = pair_ratio_bounds(found)
    assert low < 4.2 < high
    assert misfits == 1


def test_pair_ratio_needs_a_residue():
    found = strobes(3.3, count=8)
    for c in found:
        c["trial_res"] = [0.0] * 4
    with pytest.raises(MeasurementError):
        pair_ratio_bounds(found)


def test_record_is_cut_to_whole_conversions():
    time = np.arange(0, 5e-6, 1e-9)
    ffs = np.where((time % 1e-6) > 0.5e-6, 1.2, 0.0)
    cut = whole_conversions({"time": time, "ffs": ffs, "other": time * 2})
    assert cut["time"][0] == pytest.approx(0.5e-6, abs=2e-9)
    assert cut["ffs"][0] == 0.0 and cut["ffs"][2] > 1.0
    assert cut["time"][-1] == pytest.approx(4.5e-6, abs=2e-9)
    assert np.array_equal(cut["other"], cut["time"] * 2)
    with pytest.raises(MeasurementError):
        whole_conversions({"time": time[:1200], "ffs": ffs[:1200]})


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "nsq_loop.py")], env=environment,
                          capture_output=True, text=True)


def test_post_fails_on_a_missing_or_garbled_record(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "g_loop" not in result.stdout
    (tmp_path / "nsq_loop.txt").write_text((CASES / "nsq_loop_garbled.txt").read_text())
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "unreadable data" in result.stderr
