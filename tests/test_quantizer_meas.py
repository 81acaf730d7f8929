import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from hacmon import bench
from hacmon.quantizer_meas import (MeasurementError, conversions, crossings, decision_errors, figures,
                                   merge_ratio, quantizer_gain, residue_errors, share_ratio)
from hacmon.spicedata import DataError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TICK = 61.04e-9
HIGH = 1.2
FULL_SCALE = 0.6


def sar(value):
    """Trial codes and decisions of a 4-bit SAR that starts from 1000 and compares value with 2(c-8)/15."""
    code, trials, decisions = 8, [], []
    for bit in (3, 2, 1, 0):
        trials.append(code)
        decision = int(value > 2 * (code - 8) / 15)
        decisions.append(decision)
        code = code if decision else code - (1 << bit)
        if bit:
            code += 1 << (bit - 1)
    return trials, decisions, code


def synthetic_record(sums, lsb=0.016, gain=3.0, rho=0.77, a=0.24, sign=-1.0, step=0.25e-9):
    """An ideal quantizer on the nsq_step timing: top plate = sign * gain/2 * 15 lsb * x + lsb (code - 8)."""
    count = len(sums)
    time = np.arange(0, (16 * count + 2) * TICK, step)
    record = {name: np.zeros_like(time) for name in (
        "ffs", "cmpck", "nss", "nsm", "half", "cmp", "topp", "topn", "intp", "intn", "resp", "resn",
        "y1p", "y1n", "y2p", "y2n", "up", "un", "vrefp", "vrefn", "bit3", "bit2", "bit1", "bit0")}
    record["time"] = time
    record["vrefp"][:] = 0.9
    record["vrefn"][:] = 0.3
    record["bit3"][:] = HIGH

    def tick(n, t):
        return (1 + 16 * n + t) * TICK

    def set_from(name, start, value, stop=None):
        mask = time >= start if stop is None else (time >= start) & (time < stop)
        record[name][mask] = value

    top_per_sum = sign * gain * 15 * lsb / 2
    res = 0.0
    for n, (y1, y2, u) in enumerate(sums):
        x = 0.5 * y1 + 0.5 * y2 + 0.25 * u
        for name, value in (("y1", y1), ("y2", y2), ("u", u)):
            set_from(f"{name}p", tick(n, -7), 0.6 + 0.5 * value * FULL_SCALE)
            set_from(f"{name}n", tick(n, -7), 0.6 - 0.5 * value * FULL_SCALE)
        set_from("ffs", tick(n, 0.5), HIGH, tick(n, 1.5))
        set_from("half", tick(n, 6.0), HIGH, tick(n, 8.5))
        set_from("nss", tick(n, 6.5), HIGH, tick(n, 7.0))
        set_from("nsm", tick(n, 7.5), HIGH, tick(n, 8.0))

        # comparator sees the sum plus the shaped error held on CRES
        trials, decisions, code = sar(gain * x - 4 * res / top_per_sum * gain)
        top0 = top_per_sum * x
        set_from("topp", tick(n, 2.0), 0.6 + top0 / 2)
        set_from("topn", tick(n, 2.0), 0.6 - top0 / 2)
        for k, (trial, decision) in enumerate(zip(trials, decisions)):
            set_from("cmpck", tick(n, 2.5 + k), HIGH, tick(n, 3.0 + k))
            set_from("cmp", tick(n, 2.5 + k) + 1e-9, HIGH * decision)
            bit = 3 - k
            set_from(f"bit{bit}", tick(n, 3.0 + k), HIGH * ((code >> bit) & 1))
            if bit:
                set_from(f"bit{bit - 1}", tick(n, 3.0 + k), HIGH)
            after = code if k == 3 else trials[k + 1]
            top = top0 + lsb * (after - 8) + (0.5 * lsb if k == 3 else 0)
            set_from("topp", tick(n, 3.0 + k), 0.6 + top / 2)
            set_from("topn", tick(n, 3.0 + k), 0.6 - top / 2)
        residue = top0 + lsb * (code - 8 + 0.5)
        shared = rho * residue
        set_from("topp", tick(n, 6.5), 0.6 + shared / 2)
        set_from("topn", tick(n, 6.5), 0.6 - shared / 2)
        set_from("intp", tick(n, 6.5), 0.6 + shared / 2, tick(n, 8.5))
        set_from("intn", tick(n, 6.5), 0.6 - shared / 2, tick(n, 8.5))
        set_from("intp", tick(n, 8.5), 0.6)
        set_from("intn", tick(n, 8.5), 0.6)
        res = (1 - a) * res + a * shared
        set_from("resp", tick(n, 7.5), 0.6 + res / 2)
        set_from("resn", tick(n, 7.5), 0.6 - res / 2)
        for bit in (3, 2, 1, 0):
            set_from(f"bit{bit}", tick(n, 8.5), HIGH * (bit == 3))
    return record


SUMS = [(0.3, 0, 0), (0, -0.2, 0), (0, 0, 0.8), (0.1, 0.1, -0.2), (-0.25, -0.25, -0.4)]


def test_crossings_of_a_ramp():
    time = np.linspace(0, 1, 101)
    ramp = np.concatenate([np.linspace(0, 1, 51), np.linspace(0.98, 0, 50)])
    assert crossings(time, ramp, 0.25, rising=True) == pytest.approx([0.125])
    assert crossings(time, ramp, 0.25, rising=False) == pytest.approx([0.875])


def test_ideal_quantizer_gives_its_own_figures():
    values = figures(conversions(synthetic_record(SUMS)))
    assert values["k_meas"] == pytest.approx(3.0, abs=1e-3)
    assert values["lsb_mv"] == pytest.approx(16.0, abs=1e-3)
    assert values["rho_meas"] == pytest.approx(0.77, abs=1e-3)
    assert values["a_meas"] == pytest.approx(0.24, abs=1e-3)
    assert values["res_err_lsb"] == pytest.approx(0.0, abs=1e-3)
    assert values["decision_errors"] == 0


def test_half_the_gain_reads_half():
    values = figures(conversions(synthetic_record(SUMS, gain=1.5)))
    assert values["k_meas"] == pytest.approx(1.5, abs=1e-3)


def test_top_plate_carrying_plus_the_sum_reads_negative_gain():
    values = figures(conversions(synthetic_record(SUMS, sign=+1.0)))
    assert values["k_meas"] == pytest.approx(-3.0, abs=1e-3)


def test_codes_are_read_from_the_bits():
    found = conversions(synthetic_record(SUMS))
    assert [c["code"] for c in found] == [11, 5, 12, 9, 0]
    assert found[0]["trial_codes"] == [8, 12, 10, 11]
    assert found[0]["decisions"] == [1, 0, 1, 1]


def test_quantizer_gain_sign_and_scale():
    assert quantizer_gain(-0.36, 0.016) == pytest.approx(3.0)
    assert quantizer_gain(0.36, 0.016) == pytest.approx(-3.0)
    with pytest.raises(MeasurementError):
        quantizer_gain(-0.36, 0.0)


def test_share_and_merge_ratios():
    residues = np.array([-6e-3, -2e-3, 1e-3, 4e-3])
    assert share_ratio(residues, 0.75 * residues + 1e-4) == pytest.approx(0.75)
    before = np.array([0.0, 1e-3, -2e-3])
    shared = np.array([4e-3, -3e-3, 2e-3])
    after = 0.75 * before + 0.25 * shared
    assert merge_ratio(before, after, shared) == pytest.approx(0.25)
    with pytest.raises(MeasurementError):
        merge_ratio(before, after, before)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_residue_error_in_either_order(order):
    lsb = 0.016
    x = np.array([0.15, -0.1])[list(order)]
    codes = np.array([11, 5])[list(order)]
    ideal = 3 * x - (2 * codes - 15) / 15
    offsets = np.array([0.1, -0.3])[list(order)]
    residues = -(ideal + offsets * 2 / 15) * lsb * 15 / 2
    errors = residue_errors(x, codes, residues, lsb)
    assert np.max(np.abs(errors)) == pytest.approx(0.3)


def test_a_wrong_decision_is_counted():
    found = conversions(synthetic_record(SUMS))
    found[1]["decisions"][2] ^= 1
    found[3]["decisions"][0] ^= 1
    assert decision_errors(found) == 2


def test_missing_vector_fails():
    record = synthetic_record(SUMS[:2])
    del record["intn"]
    with pytest.raises(MeasurementError, match="intn"):
        conversions(record)


def test_flat_phase_fails():
    record = synthetic_record(SUMS[:2])
    record["ffs"][:] = 0.0
    with pytest.raises(MeasurementError):
        conversions(record)


def test_no_conversion_fails():
    record = synthetic_record(SUMS[:2])
    record["nss"][:] = 0.0
    with pytest.raises(MeasurementError):
        conversions(record)


def test_not_a_number_is_not_printed(capsys):
    with pytest.raises(DataError):
        bench.report({"k_meas": 2.97, "rho_meas": math.nan})
    assert capsys.readouterr().out == ""


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "nsq_step.py")], env=environment,
                          capture_output=True, text=True)


def test_post_fails_on_a_missing_record(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "no such data file" in result.stderr
    assert "k_meas" not in result.stdout


def test_post_fails_on_a_garbled_record(tmp_path):
    (tmp_path / "nsq_step.txt").write_text((CASES / "nsq_step_garbled.txt").read_text())
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "unreadable data" in result.stderr
    assert "k_meas" not in result.stdout
