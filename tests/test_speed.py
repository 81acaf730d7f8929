import os

import pytest

from hacmon import speed
from hacmon.spicedata import DataError


def run_folder(tmp_path, deck_time, log_time, log_text="Note: Simulation executed from .control section\n"):
    (tmp_path / "run.sp").write_text("deck\n")
    (tmp_path / "run.log").write_text(log_text)
    os.utime(tmp_path / "run.sp", (deck_time, deck_time))
    os.utime(tmp_path / "run.log", (log_time, log_time))
    return tmp_path


def test_known_rate(tmp_path):
    # 200 s over 100 samples of 976.5625 ns
    folder = run_folder(tmp_path, 1000.0, 1200.0)
    assert speed.seconds_per_sample(folder, 100 * speed.SAMPLE) == pytest.approx(2.0)


def test_log_older_than_deck_fails(tmp_path):
    folder = run_folder(tmp_path, 1200.0, 1000.0)
    with pytest.raises(DataError):
        speed.seconds_per_sample(folder, 100 * speed.SAMPLE)


def test_unfinished_run_fails(tmp_path):
    folder = run_folder(tmp_path, 1000.0, 1200.0, log_text="doAnalyses: TRAN:  Timestep too small\n")
    with pytest.raises(DataError):
        speed.seconds_per_sample(folder, 100 * speed.SAMPLE)


def test_missing_log_fails(tmp_path):
    (tmp_path / "run.sp").write_text("deck\n")
    with pytest.raises(DataError):
        speed.seconds_per_sample(tmp_path, 1e-6)
