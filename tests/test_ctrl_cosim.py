import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("ctrl_cosim", ROOT / "benches" / "ctrl_cosim.py")
ctrl_cosim = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ctrl_cosim)


def figures_of(text):
    return ctrl_cosim.bridge_figures(ctrl_cosim.read_vcd(text))


def figures(case):
    return figures_of((CASES / case).read_text())


# run log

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


# digital record of the bridges

@pytest.mark.parametrize("case", ["ctrl_cosim_16_17.vcd", "ctrl_cosim_17_16.vcd"])
def test_ticks_between_valid_in_both_orders(case):
    assert figures(case) == {"unknown_values": 0, "valid_intervals": 2,
                             "valid_ticks_min": 16, "valid_ticks_max": 17}


def test_band_record_counts_unknowns_and_real_clock_edges():
    # 24 clock cycles through X on both edges, one X on AB7, and VALID every 8 cycles
    assert figures("ctrl_cosim_band.vcd") == {"unknown_values": 49, "valid_intervals": 3,
                                              "valid_ticks_min": 8, "valid_ticks_max": 8}


def test_rise_through_unknown_counts_once():
    changes = [(0, "0"), (10, "x"), (20, "1"), (30, "x"), (40, "0"), (50, "x"), (60, "0"), (70, "1")]
    assert ctrl_cosim.rises(changes) == [20, 70]


@pytest.mark.parametrize("case", ["ctrl_cosim_missing_node.vcd", "ctrl_cosim_one_valid.vcd",
                                  "ctrl_cosim_garbled.vcd"])
def test_bad_record_fails(case):
    with pytest.raises(ctrl_cosim.LogError):
        figures(case)


def test_time_going_back_fails():
    text = (CASES / "ctrl_cosim_16_17.vcd").read_text() + "#5\n1#\n"
    with pytest.raises(ctrl_cosim.LogError, match="back"):
        ctrl_cosim.read_vcd(text)


def test_record_without_definitions_fails():
    with pytest.raises(ctrl_cosim.LogError):
        ctrl_cosim.read_vcd("#0\n1!\n")


# whole post script

def test_missing_run_log_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "ctrl_cosim.vcd").write_text((CASES / "ctrl_cosim_16_17.vcd").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ctrl_cosim.main() == 1
    assert "=" not in capsys.readouterr().out


def test_missing_record_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text((CASES / "ctrl_cosim_run.log").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ctrl_cosim.main() == 1
    assert "=" not in capsys.readouterr().out


def test_printed_figures(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text((CASES / "ctrl_cosim_run.log").read_text())
    (tmp_path / "ctrl_cosim.vcd").write_text((CASES / "ctrl_cosim_band.vcd").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ctrl_cosim.main() == 0
    assert capsys.readouterr().out.split("\n") == [
        "unknown_values = 49", "valid_intervals = 3", "valid_ticks_min = 8", "valid_ticks_max = 8",
        "seconds_per_sample = 20.08", ""]


def test_record_without_the_status_output_fails():
    text = (CASES / "ctrl_cosim_16_17.vcd").read_text()
    text = text.replace("$var wire 1 w xctrl.d_ovl $end\n", "").replace("$dumpvars\n0w\n", "$dumpvars\n")
    with pytest.raises(ctrl_cosim.LogError, match="missing"):
        figures_of(text)
