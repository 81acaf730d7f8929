import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from hacmon import modulator
from hacmon.spicedata import DataError

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import agree  # noqa: E402
import agree_ngspice  # noqa: E402
import model as model_bench  # noqa: E402

# the bench with the model's own block runs left out, since the stand-in ngspice serves only agree.sp
NOMINAL_BLOCKS = ("import sys; sys.path.insert(0, 'benches'); import agree; from hacmon import bench, modulator; "
                  "agree.corner_blocks = modulator.Blocks; bench.main(agree.measure)")

# one level of the 16 is 2/15 FS, moved on 12 and -20 of the 128 counted codes
STEP_PCT = 100 * 2 / 15 / 128
EXPECTED_DIFF = {"m05": 12 * STEP_PCT, "zero": 0.0, "p05": -20 * STEP_PCT}


def run_bench(tmp_path, mode="good", level_v=None):
    """agree.py as signoff runs it, with the stand-in ngspice on the path; returns the process and figures."""
    tools = tmp_path / "bin"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text(f"#!/bin/sh\nexec {sys.executable} {ROOT / 'tests' / 'cases' / 'agree_ngspice.py'} \"$@\"\n")
    fake.chmod(0o755)
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")

    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDDD="1.2", PDK_ROOT=str(tmp_path),
                       SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(tmp_path / "cells.spice"),
                       PATH=f"{tools}{os.pathsep}{os.environ['PATH']}", PYTHONPATH=str(ROOT), AGREE_FAKE=mode,
                       AGREE_FAKE_LEVEL=str(math.nan if level_v is None else level_v))
    result = subprocess.run([sys.executable, "-c", NOMINAL_BLOCKS], env=environment, capture_output=True, text=True,
                            cwd=ROOT)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result, figures


def test_rms_known_answer():
    assert agree.rms_pct_fs([0.503, 0.0, -0.496], [0.5, 0.0, -0.5]) == pytest.approx(
        100 * math.sqrt((0.003 ** 2 + 0.004 ** 2) / 3))
    assert agree.rms_pct_fs([0.1, 0.2, 0.3], [0.1, 0.2, 0.3]) == 0.0


def test_rms_takes_unequal_errors_in_either_order_and_sign():
    forward = agree.rms_pct_fs([0.01, 0.0, -0.02], [0.0, 0.0, 0.0])
    assert forward == pytest.approx(100 * math.sqrt(0.0005 / 3))
    assert agree.rms_pct_fs([-0.02, 0.0, 0.01], [0.0, 0.0, 0.0]) == pytest.approx(forward)
    assert agree.rms_pct_fs([0.0, 0.0, 0.0], [0.02, 0.0, -0.01]) == pytest.approx(forward)


@pytest.mark.parametrize("transistor, model", [
    ([0.5, 0.0], [0.5, 0.0, -0.5]),
    ([], []),
    ([0.5, math.nan, -0.5], [0.5, 0.0, -0.5]),
])
def test_rms_refuses_unpaired_or_missing_means(transistor, model):
    with pytest.raises(DataError):
        agree.rms_pct_fs(transistor, model)


def test_figures_name_each_point():
    means = {"m05": {"input": -0.5, "tr": -0.49, "model": -0.5, "window": 0.1, "window_model": 0.3, "error": 1.0},
             "p05": {"input": 0.5, "tr": 0.5, "model": 0.52, "window": -0.2, "window_model": 0.0, "error": 0.0}}
    figures = agree.figures_of(means)
    assert figures["diff_m05_pct_fs"] == pytest.approx(1.0)
    assert figures["diff_p05_pct_fs"] == pytest.approx(-2.0)
    assert figures["rms_pct_fs"] == pytest.approx(math.sqrt(2.5))
    assert figures["err_tr_corrected_m05_pct_fs"] == pytest.approx(1.1)
    assert figures["mean_model_p05_fs"] == 0.52
    assert figures["window_model_m05_pct_fs"] == 0.3


def test_point_reads_model_codes_back_with_a_known_shift():
    time, vectors = agree_ngspice.waveforms(0.3, agree_ngspice.SAMPLES)
    data = dict(zip(agree.NAMES, vectors), time=time)
    point = agree.point_means(data, 1.2, modulator.Blocks())
    assert point["input"] == pytest.approx(0.5, abs=1e-9)
    assert 100 * (point["tr"] - point["model"]) == pytest.approx(EXPECTED_DIFF["p05"])
    assert point["error"] + point["window"] == pytest.approx(EXPECTED_DIFF["p05"], abs=1e-6)

    # the ideal loop's own mean differs from its input by exactly its window term
    assert 100 * (point["model"] - point["input"]) + point["window_model"] == pytest.approx(0.0, abs=1e-6)
    assert point["window_model"] != 0.0


def test_point_with_swapped_pins_reads_a_negative_input():
    time, vectors = agree_ngspice.waveforms(0.3, agree_ngspice.SAMPLES)
    data = dict(zip(agree.NAMES, vectors), time=time)
    data["inp"], data["inn"] = data["inn"], data["inp"]
    point = agree.point_means(data, 1.2, modulator.Blocks())
    assert point["input"] == pytest.approx(-0.5, abs=1e-9)
    assert point["model"] < -0.4


def test_point_short_record_fails():
    time, vectors = agree_ngspice.waveforms(0.0, 150)
    with pytest.raises(DataError):
        agree.point_means(dict(zip(agree.NAMES, vectors), time=time), 1.2, modulator.Blocks())


def test_corner_blocks_come_from_the_model_bench(monkeypatch):
    measured = modulator.Blocks(k_a1=1.42)
    monkeypatch.setattr(model_bench, "corner_blocks", lambda: (measured, {"k_a1": 1.42}))
    assert agree.corner_blocks() is measured


def test_bench_known_answer(tmp_path):
    result, figures = run_bench(tmp_path)
    assert result.returncode == 0, result.stderr
    for name, expected in EXPECTED_DIFF.items():
        assert figures[f"diff_{name}_pct_fs"] == pytest.approx(expected, abs=1e-5)
        assert figures[f"err_tr_corrected_{name}_pct_fs"] == pytest.approx(expected, abs=1e-5)
    assert figures["input_m05_fs"] == pytest.approx(-0.5, abs=1e-6)
    assert figures["rms_pct_fs"] == pytest.approx(math.sqrt(sum(value ** 2 for value in EXPECTED_DIFF.values()) / 3),
                                                  abs=1e-5)
    assert figures["cpu_s"] > 0
    assert np.all([(tmp_path / name / "agree.sp").is_file() for name in agree.POINTS])
    assert ".param input_v=-0.3" in (tmp_path / "m05" / "agree.sp").read_text()


@pytest.mark.parametrize("mode, reason", [
    ("fail", "failed records: zero (ngspice stopped with code 1)"),
    ("garbled", "zero/agree.dat: unreadable data"),
    ("short", "codes, need 161"),
    ("timestep", "timestep too small"),
    ("unfinished", "zero/rusage.log not found"),
    ("error", "zero: Error: unknown parameter"),
])
def test_bench_fails_on_one_bad_record(tmp_path, mode, reason):
    result, figures = run_bench(tmp_path, mode, level_v=0.0)
    assert result.returncode != 0
    assert reason in result.stderr
    assert figures == {}
