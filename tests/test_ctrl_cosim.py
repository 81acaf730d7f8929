import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("ctrl_cosim", ROOT / "benches" / "ctrl_cosim.py")
ctrl_cosim = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ctrl_cosim)


def test_seconds_per_sample_from_log():
    text = (CASES / "ctrl_cosim_run.log").read_text()
    assert ctrl_cosim.seconds_per_sample(text) == pytest.approx(120.5 / 6.0, rel=1e-9)


@pytest.mark.parametrize("case", ["ctrl_cosim_no_time.log", "ctrl_cosim_garbled.log"])
def test_bad_log_fails(case):
    with pytest.raises(ctrl_cosim.LogError):
        ctrl_cosim.seconds_per_sample((CASES / case).read_text())


def test_zero_samples_fail():
    with pytest.raises(ctrl_cosim.LogError):
        ctrl_cosim.seconds_per_sample("Transient analysis time = 3.0\ncosim_samples = 0\n")


def test_repeated_time_fails():
    text = (CASES / "ctrl_cosim_run.log").read_text() + "Transient analysis time = 1.0\n"
    with pytest.raises(ctrl_cosim.LogError):
        ctrl_cosim.seconds_per_sample(text)


def test_missing_run_log_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ctrl_cosim.main() == 1
    assert "seconds_per_sample" not in capsys.readouterr().out


def test_printed_figure(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text((CASES / "ctrl_cosim_run.log").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ctrl_cosim.main() == 0
    assert capsys.readouterr().out.strip() == "seconds_per_sample = 20.08"
