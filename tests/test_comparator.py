import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from hacmon.comparator import MeasurementError, decisions, figures, overlap_time, strobes

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
HIGH = 1.2
LEVEL = 0.6
PERIOD = 100e-9
STROBE = 30e-9
STEP = 0.05e-9


def edge(time, start, low, high, width=0.1e-9):
    return low + (high - low) * np.clip((time - start) / width, 0, 1)


def synthetic_record(inputs, delays, flips=None):
    """A NAND-latch comparator: the winner rises after `delay`, the loser falls 0.1 ns later.

    A delay of None leaves the outputs where they were; `flips` names strobes that decide the
    wrong way.
    """
    flips = flips or set()
    time = np.arange(0, PERIOD * (len(inputs) + 0.5), STEP)
    record = {name: np.zeros_like(time) for name in ("clock", "input", "setb", "resetb")}
    record["time"] = time
    record["setb"][:] = HIGH
    record["resetb"][:] = HIGH
    outp = np.zeros_like(time)
    outn = np.full_like(time, HIGH)
    state = -1
    for n, (applied, delay) in enumerate(zip(inputs, delays)):
        start = PERIOD * (n + 0.25)
        record["clock"] += edge(time, start, 0, HIGH) - edge(time, start + STROBE, 0, HIGH)
        record["input"][time >= start - 10e-9] = applied
        if delay is None:
            continue
        wanted = (1 if applied > 0 else -1) * (-1 if n in flips else 1)
        if wanted == state:
            continue
        flip = start + delay
        gate = "setb" if wanted > 0 else "resetb"
        record[gate] -= edge(time, flip - 0.2e-9, 0, HIGH) - edge(time, start + STROBE, 0, HIGH)
        rising, falling = (outp, outn) if wanted > 0 else (outn, outp)
        after = time >= flip
        rising[after] = edge(time[after], flip, 0, HIGH)
        falling[after] = edge(time[after], flip + 0.1e-9, HIGH, 0)
        state = wanted
    record["outp"] = outp
    record["outn"] = outn
    return record


INPUTS = [10e-6, -1e-3, 100e-6, -10e-3]


def test_strobes_of_a_clock_ending_high():
    record = synthetic_record(INPUTS, [2e-9] * 4)
    clock = record["clock"].copy()
    clock[record["time"] > PERIOD * 3.5] = HIGH
    found = strobes(record["time"], clock, LEVEL)
    assert len(found) == 3
    assert found[1][0] == pytest.approx(PERIOD * 1.25 + 0.05e-9, abs=1e-12)
    assert found[1][1] - found[1][0] == pytest.approx(STROBE, abs=1e-12)


@pytest.mark.parametrize("order", [[2e-9, 5e-9, 3e-9, 4e-9], [5e-9, 2e-9, 4e-9, 3e-9]])
def test_worst_decision_time_in_either_order(order):
    values = figures(synthetic_record(INPUTS, order), LEVEL, STROBE)
    assert values["strobes"] == 4
    assert values["wrong_decisions"] == 0
    assert values["t_decide_ns"] == pytest.approx(5.1, abs=0.01)
    assert values["slack_ns"] == pytest.approx(30 - 5.1, abs=0.01)


def test_decision_time_runs_to_the_later_output():
    found = decisions(synthetic_record(INPUTS, [2e-9] * 4), LEVEL)
    assert [entry["state"] for entry in found] == [1, -1, 1, -1]
    for entry in found:
        assert entry["delay"] == pytest.approx(2.1e-9, abs=0.01e-9)


def test_no_time_where_the_state_was_already_held():
    found = decisions(synthetic_record([1e-3, 2e-3, -1e-3], [2e-9] * 3), LEVEL)
    assert found[1]["delay"] is None
    assert found[1]["state"] == 1


def test_missed_and_wrong_decisions_are_counted():
    assert figures(synthetic_record(INPUTS, [2e-9, None, 2e-9, None]), LEVEL, STROBE)["wrong_decisions"] == 2
    assert figures(synthetic_record(INPUTS, [2e-9] * 4, flips={1, 2}), LEVEL, STROBE)["wrong_decisions"] == 2


def test_swapped_outputs_are_all_wrong():
    record = synthetic_record(INPUTS, [2e-9] * 4)
    record["outp"], record["outn"] = record["outn"], record["outp"]
    with pytest.raises(MeasurementError):
        figures(record, LEVEL, STROBE)
    assert sum(entry["state"] != (1 if entry["input"] > 0 else -1)
               for entry in decisions(record, LEVEL)) == 4


def test_overlap_of_two_ramps():
    time = np.linspace(0, 4, 5)
    first = np.array([1, 0, 0, 0, 1], dtype=float)
    second = np.array([1, 1, 0, 0, 1], dtype=float)
    assert overlap_time(time, first, second, 0.5) == pytest.approx(2.0)
    assert overlap_time(time, second, first, 0.5) == pytest.approx(2.0)
    assert overlap_time(time, first, second, 0.5, below=False) == pytest.approx(1.0)


def test_overlap_inside_one_long_step_is_not_counted():
    time = np.array([0.0, 1.0, 2.0])
    falling = np.array([1.0, 0.0, 0.0])
    rising = np.array([0.0, 0.9, 0.9])
    assert overlap_time(time, falling, rising, 0.5) == 0
    assert overlap_time(time, falling, rising, 0.95) == pytest.approx(2.0 - 0.05)


def test_both_low_and_set_reset_are_timed():
    record = synthetic_record(INPUTS, [2e-9] * 4)
    low = (record["time"] > 20e-9) & (record["time"] < 20.3e-9)
    record["outn"][low] = 0
    record["resetb"][low] = 0
    record["setb"][low] = 0
    values = figures(record, LEVEL, STROBE)
    assert values["both_low_ns"] == pytest.approx(0.3, abs=0.06)
    assert values["set_reset_ns"] == pytest.approx(0.3, abs=0.06)
    assert figures(synthetic_record(INPUTS, [2e-9] * 4), LEVEL, STROBE)["both_low_ns"] == 0


def test_missing_vector_fails():
    record = synthetic_record(INPUTS, [2e-9] * 4)
    del record["resetb"]
    with pytest.raises(MeasurementError, match="resetb"):
        figures(record, LEVEL, STROBE)


def test_strobe_without_input_fails():
    with pytest.raises(MeasurementError, match="no input"):
        decisions(synthetic_record([1e-3, 0.0, -1e-3], [2e-9] * 3), LEVEL)


def test_flat_clock_fails():
    record = synthetic_record(INPUTS, [2e-9] * 4)
    record["clock"][:] = 0
    with pytest.raises(MeasurementError, match="strobe"):
        decisions(record, LEVEL)


def test_record_that_never_decides_fails():
    with pytest.raises(MeasurementError, match="changed"):
        figures(synthetic_record(INPUTS, [None] * 4), LEVEL, STROBE)


def run_post(case, tmp_path):
    shutil.copy(CASES / case, tmp_path / "cmp_float.txt")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDDD=str(HIGH))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "cmp_float.py")], env=environment,
                          capture_output=True, text=True)


def test_bench_script_reads_its_record(tmp_path):
    result = run_post("cmp_float_short.txt", tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert int(float(printed["strobes"])) == 4
    assert int(float(printed["wrong_decisions"])) == 1
    assert float(printed["t_decide_ns"]) == pytest.approx(5.1, abs=0.01)
    assert float(printed["both_low_ns"]) == 0


def test_bench_script_fails_on_a_garbled_record(tmp_path):
    result = run_post("cmp_float_garbled.txt", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_bench_script_fails_without_the_supply(tmp_path):
    shutil.copy(CASES / "cmp_float_short.txt", tmp_path / "cmp_float.txt")
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_VDDD"}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "cmp_float.py")], env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0


def test_bench_script_fails_without_a_record(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDDD=str(HIGH))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "cmp_float.py")], env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
