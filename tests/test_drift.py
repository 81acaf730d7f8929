import math
import sys
from pathlib import Path

import pytest

from hacmon import model
from hacmon.spicedata import DataError

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import drift  # noqa: E402


def row(**values):
    base = dict(clip_fs=2.0, base="plan", coefficient="k", factor=1.2, tone_hz=1000.0, phase=0.0,
                sndr_db=110.0, sndr_band_db=112.0, hd2_dbc=-130.0, hd3_dbc=-125.0, signal_dbfs=-1.2,
                y1_peak_fs=0.2, y2_peak_fs=0.2, y1_start_peak_fs=0.25, y2_start_peak_fs=0.22, resets=0,
                longest_end_run=3)
    base.update(values)
    return base


def test_short_sweep_is_stable_and_above_the_bound(tmp_path):
    # three tones and 256 words; the full sweep is `make drift`
    rows = drift.sweep(drift.cases(clips=(2.0,)), processes=2, tones_hz=(500, 3000, 6300), phases=(0.0,),
                       words=256)
    assert len(rows) == 2 * 19 * 3
    assert drift.failures(rows) == []
    assert max(found["longest_end_run"] for found in rows) < model.Loop().overload_run
    assert drift.lowest(rows, "sndr_db")["sndr_db"] > 100.0
    assert drift.highest(rows, "y1_peak_fs")["y1_peak_fs"] < 0.5
    drift.write_csv(rows, tmp_path / "drift.csv")
    assert len((tmp_path / "drift.csv").read_text().splitlines()) == len(rows) + 1


def test_cases_move_one_coefficient_of_the_loop_as_built():
    cases = drift.cases()
    assert len(cases) == 2 * 2 * 19
    loop = drift.case_loop(drift.Case(0.8, "measured", "rho", 1.2))
    assert loop.rho == pytest.approx(0.776 * 1.2)
    assert loop.k * loop.a1 == pytest.approx(1.510)
    assert (loop.swing, loop.swing_y2, loop.overload_run) == (0.8, None, 10)
    plan = drift.case_loop(drift.Case(2.0, "plan", "none", 1.0))
    assert plan == model.Loop()


def test_lowest_and_highest_in_either_order():
    rows = [row(sndr_db=108.0, y1_peak_fs=0.3), row(sndr_db=112.0, y1_peak_fs=0.1)]
    for ordered in (rows, rows[::-1]):
        assert drift.lowest(ordered, "sndr_db")["sndr_db"] == 108.0
        assert drift.highest(ordered, "y1_peak_fs")["y1_peak_fs"] == 0.3
        assert drift.highest(ordered, "sndr_db")["sndr_db"] == 112.0


def test_unread_sndr_is_the_lowest_and_a_missing_peak_fails():
    rows = [row(sndr_db=108.0), row(sndr_db=math.nan)]
    for ordered in (rows, rows[::-1]):
        assert math.isnan(drift.lowest(ordered, "sndr_db")["sndr_db"])
    with pytest.raises(DataError):
        drift.highest([row(y1_peak_fs=math.nan), row()], "y1_peak_fs")
    with pytest.raises(DataError):
        drift.lowest([], "sndr_db")


@pytest.mark.parametrize("bad", [dict(resets=1), dict(sndr_db=math.nan), dict(sndr_band_db=math.nan),
                                 dict(sndr_band_db=106.9)])
def test_failures(bad):
    assert drift.failures([row(), row(**bad)]) == [row(**bad)]
    assert drift.failures([row(sndr_band_db=107.0)]) == []


def test_a_reset_makes_the_case_unstable(monkeypatch):
    # the -1 dBFS peaks give runs of two end codes, which a detector set to two resets on
    monkeypatch.setattr(drift, "bases", lambda: {"plan": model.Loop(overload_run=2)})
    rows = drift.run_case(drift.Case(2.0, "plan", "none", 1.0), tones_hz=(3000,), phases=(0.0,), words=64)
    assert rows[0]["resets"] > 0
    assert math.isnan(rows[0]["sndr_db"])
    assert drift.failures(rows) == rows


def test_main_fails_on_an_unstable_case(monkeypatch, tmp_path):
    unstable = [row(), row(clip_fs=0.8), row(clip_fs=0.8, resets=2)]
    monkeypatch.setattr(drift, "sweep", lambda cases, **options: unstable)
    assert drift.main(["--out", str(tmp_path / "drift.csv")]) == 1
    monkeypatch.setattr(drift, "sweep", lambda cases, **options: [row(), row(clip_fs=0.8)])
    assert drift.main(["--out", str(tmp_path / "drift.csv")]) == 0
