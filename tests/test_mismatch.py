import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from hacmon.mismatch import MeasurementError, capacitances, charge, spread, step_time

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
STEP = 0.05e-9
TAU = 1e-9


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


mm_dac = load("mm_dac")
mm_nsq = load("mm_nsq")


def record(steps, stop, currents):
    """Bottom plates that move smoothly from low to high around their times, and the top currents.

    steps maps a node to (time, capacitance, low, high, current name).
    """
    time = np.arange(0, stop, STEP)
    data = {"time": time}
    for name in currents:
        data[name] = np.zeros_like(time)
    for name, (moment, value, low, high, current) in steps.items():
        phase = np.clip((time - moment) / TAU, -40, 40)
        data[name] = low + (high - low) * 0.5 * (1 + np.tanh(phase))
        data[current] += value * (high - low) * 0.5 / TAU / np.cosh(phase) ** 2
    return data


def test_step_time_and_charge_of_a_known_step():
    data = record({"u1": (20e-9, 100e-15, 0.3, 0.9, "i")}, 100e-9, ["i"])
    assert step_time(data["time"], data["u1"]) == pytest.approx(20e-9, abs=0.01e-9)
    assert charge(data["time"], data["i"], 10e-9, 60e-9) == pytest.approx(60e-15, rel=1e-3)


def test_two_units_in_either_order():
    steps = {"u1": (20e-9, 133e-15, 0.3, 0.9, "i"), "u2": (60e-9, 140e-15, 0.3, 0.9, "i")}
    data = record(steps, 110e-9, ["i"])
    values = capacitances(data["time"], data["i"], {"u1": data["u1"], "u2": data["u2"]}, 5e-9, 30e-9)
    assert values["u1"] == pytest.approx(133e-15, rel=1e-3)
    assert values["u2"] == pytest.approx(140e-15, rel=1e-3)
    swapped = capacitances(data["time"], data["i"], {"u2": data["u2"], "u1": data["u1"]}, 5e-9, 30e-9)
    assert swapped == pytest.approx(values)


def test_falling_step_gives_the_same_capacitance():
    data = record({"u1": (20e-9, 50e-15, 0.9, 0.3, "i")}, 80e-9, ["i"])
    values = capacitances(data["time"], data["i"], {"u1": data["u1"]}, 5e-9, 30e-9)
    assert values["u1"] == pytest.approx(50e-15, rel=1e-3)


def test_current_of_the_wrong_sign_fails():
    data = record({"u1": (20e-9, 50e-15, 0.3, 0.9, "i")}, 80e-9, ["i"])
    with pytest.raises(MeasurementError, match="opposite signs"):
        capacitances(data["time"], -data["i"], {"u1": data["u1"]}, 5e-9, 30e-9)


def test_overlapping_windows_fail_in_either_order():
    steps = {"u1": (20e-9, 133e-15, 0.3, 0.9, "i"), "u2": (40e-9, 133e-15, 0.3, 0.9, "i")}
    data = record(steps, 100e-9, ["i"])
    for order in (("u1", "u2"), ("u2", "u1")):
        with pytest.raises(MeasurementError, match="overlap"):
            capacitances(data["time"], data["i"], {name: data[name] for name in order}, 5e-9, 30e-9)


def test_node_without_one_clean_step_fails():
    data = record({"u1": (20e-9, 50e-15, 0.3, 0.9, "i")}, 80e-9, ["i"])
    with pytest.raises(MeasurementError, match="moves only"):
        capacitances(data["time"], data["i"], {"flat": np.full_like(data["time"], 0.6)}, 5e-9, 30e-9)
    twice = np.where((data["time"] > 40e-9) & (data["time"] < 50e-9), 0.4, data["u1"])
    with pytest.raises(MeasurementError, match="2 times|3 times"):
        capacitances(data["time"], data["i"], {"u1": twice}, 5e-9, 30e-9)
    with pytest.raises(MeasurementError, match="outside the record"):
        capacitances(data["time"], data["i"], {"u1": data["u1"]}, 5e-9, 70e-9)
    with pytest.raises(MeasurementError, match="no steps"):
        capacitances(data["time"], data["i"], {}, 5e-9, 30e-9)


def test_spread_is_relative_and_pooled_in_either_order():
    narrow = [1.0, 1.02, 0.98]
    wide = [2.0, 2.08, 1.92]
    assert spread([narrow]) == pytest.approx(0.02)
    assert spread([wide]) == pytest.approx(0.04)
    assert spread([narrow, wide]) == pytest.approx(np.sqrt(0.001))
    assert spread([wide, narrow]) == pytest.approx(np.sqrt(0.001))
    with pytest.raises(MeasurementError):
        spread([[1.0]])
    with pytest.raises(MeasurementError):
        spread([])
    with pytest.raises(MeasurementError):
        spread([[-1.0, -1.1]])


def dac_record(units):
    steps = {}
    for side, values in units.items():
        for k, value in enumerate(values, start=1):
            steps[f"u{side}{k}"] = (60e-9 + 40e-9 * (k - 1), value, 0.3, 0.9, f"itop{side}")
    return record(steps, 680e-9, ["itopp", "itopn"])


def test_dac_figures_known_answer():
    rng = np.random.default_rng(3)
    units = {side: 133e-15 * (1 + 0.002 * rng.standard_normal(15)) for side in ("p", "n")}
    result = mm_dac.figures(dac_record(units))
    expected = 100 * spread([units["p"], units["n"]])
    assert result["unit_sigma_pct"] == pytest.approx(expected, rel=0.02)
    assert 0.1 < result["unit_sigma_pct"] < 0.4
    assert result["unit_ff"] == pytest.approx(1e15 * np.mean(np.concatenate(list(units.values()))), rel=1e-3)


def test_dac_figures_of_equal_units_show_no_spread():
    units = {side: np.full(15, 133e-15) for side in ("p", "n")}
    result = mm_dac.figures(dac_record(units))
    assert result["unit_sigma_pct"] < 0.01
    assert result["unit_ff"] == pytest.approx(133, rel=1e-3)


def nsq_record(values):
    steps = {}
    for index, name in enumerate(mm_nsq.VECTORS[1:]):
        steps[name] = (100e-9 + 60e-9 * index, values[name], 0.6, 0.8 if name[:2] in ("y1", "y2", "up", "un") else 0.9,
                       "ivcm")
    return record(steps, 940e-9, ["ivcm"])


def test_nsq_ratios_known_answer():
    unit = 16e-15
    cu = 32 * unit / 45
    values = {}
    for side in ("p", "n"):
        values["y1" + side] = 16 * unit
        values["y2" + side] = 16 * unit
        values["u" + side] = 8 * unit
        for bit, weight in zip(mm_nsq.BITS, (8, 4, 2, 1)):
            values[bit + side] = weight * cu
    values["y2n"] = 16 * unit * 1.01
    result = mm_nsq.figures(nsq_record(values))
    assert result["cf1_cdac"] == pytest.approx(1.5, rel=1e-3)
    assert result["cf2_cdac"] == pytest.approx(1.5 * 1.005, rel=1e-3)
    assert result["cf3_cdac"] == pytest.approx(0.75, rel=1e-3)
    assert result["cdac_ff"] == pytest.approx(15e15 * cu, rel=1e-3)


def run_post(name, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / f"{name}.py")], env=environment,
                          capture_output=True, text=True)


@pytest.mark.parametrize("name", ["mm_dac", "mm_nsq"])
def test_post_scripts_fail_on_missing_and_garbled_records(name, tmp_path):
    result = run_post(name, tmp_path)
    assert result.returncode != 0
    assert "no such data file" in result.stderr

    (tmp_path / f"{name}.txt").write_text((CASES / "mm_garbled.txt").read_text())
    result = run_post(name, tmp_path)
    assert result.returncode != 0
    assert name in result.stderr
