import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from hacmon import blocks
from hacmon.spicedata import DataError, read_table
from test_held import island, phases

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
model_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_bench)


# figures of a bench's output

def test_figures_reads_name_number_lines_and_skips_notes():
    found = blocks.figures("note: an estimate\nk_a1 = 1.48\n  lsb_mv = 15.2 \nnot a figure\n")
    assert found == {"k_a1": 1.48, "lsb_mv": 15.2}


def test_figures_keeps_only_the_asked_names_of_a_log():
    found = blocks.figures("offset_1x_mv = -0.5\ntemp = unset\noffset_4x_mv = 0.125\n", names=("offset_1x_mv", "offset_4x_mv"))
    assert found == {"offset_1x_mv": -0.5, "offset_4x_mv": 0.125}


@pytest.mark.parametrize("text", ["k_a1 = one\n", "k_a1 = nan\n"])
def test_figures_fail_on_a_garbled_value(text):
    with pytest.raises(DataError):
        blocks.figures(text)


def test_pick_fails_on_a_missing_figure():
    with pytest.raises(DataError, match="a0_db"):
        blocks.pick({"pm_deg": 90.0}, ["pm_deg", "a0_db"], "int1_loop")


def test_within_passes_inside_and_fails_outside_and_on_nan():
    assert blocks.within("c1", 1.0, 0.8, 1.2) == 1.0
    with pytest.raises(DataError):
        blocks.within("c1", 0.5, 0.8, 1.2)
    with pytest.raises(DataError):
        blocks.within("c1", 1.5, 0.8, 1.2)
    with pytest.raises(DataError):
        blocks.within("c1", math.nan, 0.8, 1.2)


# integrators

def test_unsettled_share_of_one_time_constant():
    ugf = 1 / (2 * math.pi * blocks.WINDOW)
    assert blocks.unsettled_share(ugf) == pytest.approx(math.exp(-1))
    assert blocks.unsettled_share(2 * ugf) == pytest.approx(math.exp(-2))
    with pytest.raises(DataError):
        blocks.unsettled_share(0.0)


def test_capacitances_from_the_ac_read_out():
    caps = blocks.capacitances(read_table(CASES / "model_caps.dat"))
    assert caps["cs1"] / caps["ci1"] == pytest.approx(0.997, abs=1e-3)
    assert caps["cs2"] / caps["ci2"] == pytest.approx(0.4999, abs=1e-3)


def test_capacitances_fail_on_a_garbled_or_short_read_out():
    with pytest.raises(DataError):
        blocks.capacitances(np.loadtxt(CASES / "model_caps_garbled.dat", ndmin=2))
    with pytest.raises(DataError):
        blocks.capacitances(np.zeros((1, 12)))
    with pytest.raises(DataError):
        read_table(CASES / "no_such_model_caps.dat")


def test_swings_take_the_smaller_side_in_full_scale():
    found = blocks.swings(np.array([[1.2, 0.9, 1.2, -1.2, 1.2, 1.2, 1.2, -0.6]]))
    assert found == pytest.approx({"swing1": 1.5, "swing2": 1.0})
    found = blocks.swings(np.array([[1.2, 1.2, 1.2, -0.9, 1.2, 0.6, 1.2, -1.2]]))
    assert found == pytest.approx({"swing1": 1.5, "swing2": 1.0})
    assert blocks.swings(read_table(CASES / "model_swing.dat"))["swing1"] == pytest.approx(1.0045 / 0.6, rel=1e-3)


def test_swings_fail_when_the_outputs_do_not_reverse():
    with pytest.raises(DataError):
        blocks.swings(np.array([[1.2, 0.9, 1.2, 0.8, 1.2, 1.0, 1.2, -1.0]]))


# input path

def held_record(levels, errors, attenuation=0.9, points_per_tick=40):
    count = len(levels) + 1
    time = np.arange(count * 16 * points_per_tick + 1) * blocks.TICK / points_per_tick
    data = {name: np.zeros_like(time) for name in ("smp", "smpt", "gatep", "gaten", "topp", "topn", "botp", "botn")}
    for sample in range(1, count):
        start = sample * blocks.SAMPLE
        inside = (time >= start) & (time < start + blocks.SAMPLE)
        smp, smpt, gate = phases(time, start)
        level = 0.3 * levels[sample - 1]
        topp, botp = island(time, start, 0.6 + level, 0.5 * errors[sample - 1], attenuation)
        topn, botn = island(time, start, 0.6 - level, -0.5 * errors[sample - 1], attenuation, step=-0.1)
        for name, values in (("smp", smp), ("smpt", smpt), ("gatep", gate), ("gaten", gate), ("topp", topp),
                             ("topn", topn), ("botp", botp), ("botn", botn)):
            data[name][inside] = values[inside]
    return time, data


def test_held_inputs_add_the_held_charge_to_the_tracked_input():
    levels = [-1.0, 0.0, 0.5]
    errors = [0.0, 0.0006, -0.0012]
    time, data = held_record(levels, errors)
    found = blocks.held_inputs(time, data, [1, 2, 3])
    assert found == pytest.approx(np.array(levels) + np.array(errors) / 0.6, abs=1e-9)


def test_held_inputs_take_one_attenuation_for_every_level():
    # the DAC step reads the attenuation 0.3% high and low in turn, while the island's true share is 0.9
    levels = [-1.0, -0.5, 0.5, 1.0]
    time, data = held_record(levels, [0.0] * 4)
    for sample, skew in zip(range(1, 5), (1.003, 0.997, 1.003, 0.997)):
        start = sample * blocks.SAMPLE
        after = time >= start + 8.45 * blocks.TICK + 0.5 * blocks.TICK
        inside = after & (time < start + blocks.SAMPLE)
        for side, step in (("p", 0.1), ("n", -0.1)):
            data[f"top{side}"][inside] += 0.9 * step * (skew - 1)
    found = blocks.held_inputs(time, data, [1, 2, 3, 4])
    assert found == pytest.approx(levels, abs=2e-6)


def test_input_polynomial_recovers_a_known_cubic():
    levels = np.linspace(-1, 1, 9)
    truth = (1e-4, 0.98, -2e-4, 3e-4)
    poly, rms = blocks.input_polynomial(levels, np.polynomial.polynomial.polyval(levels, truth))
    assert poly == pytest.approx(truth, abs=1e-12)
    assert rms < 1e-12


def test_input_polynomial_fails_on_few_levels_a_short_span_or_nan():
    with pytest.raises(DataError):
        blocks.input_polynomial([-1, 0, 0.5, 1], [-1, 0, 0.5, 1])
    with pytest.raises(DataError):
        blocks.input_polynomial(np.linspace(-0.5, 0.5, 9), np.linspace(-0.5, 0.5, 9))
    held = np.linspace(-1, 1, 9)
    held[4] = math.nan
    with pytest.raises(DataError):
        blocks.input_polynomial(np.linspace(-1, 1, 9), held)


# offsets and units

def test_referred_offset_in_full_scale_of_the_sum():
    assert blocks.referred_offset(1e-3, 15e-3) == pytest.approx(-2 / 225)
    assert blocks.referred_offset(-2e-3, 15e-3) == pytest.approx(4 / 225)
    with pytest.raises(DataError):
        blocks.referred_offset(1e-3, 0.0)


def test_unit_weights_over_their_mean():
    values = [133e-15] * 14 + [134.33e-15]
    weights = blocks.unit_weights(values)
    assert np.mean(weights) == pytest.approx(1.0)
    assert weights[-1] / weights[0] == pytest.approx(134.33 / 133)
    with pytest.raises(DataError):
        blocks.unit_weights(values[:14])
    with pytest.raises(DataError):
        blocks.unit_weights(values[:14] + [0.0])


# the model bench's readers

NSQ_LOOP = """k_a1 = 1.48
k_a2 = 1.42
k_a0 = 0.73
fit_rms_lsb = 0.01
lsb_mv = 15.2
g_loop = 3.4
g_low = 3.0
g_high = 3.8
g_misfits = 0
rho_loop = 0.757
a_loop = 0.25
decision_errors = 0
conversions = 16
"""


@pytest.mark.parametrize("line", ["decision_errors = 1", "decision_errors = 3"])
def test_quantizer_fails_on_a_wrong_decision(line, tmp_path):
    with pytest.raises(DataError, match="decisions"):
        model_bench.quantizer(NSQ_LOOP.replace("decision_errors = 0", line), tmp_path, 0.0)


def test_quantizer_fails_on_a_missing_figure_or_record(tmp_path):
    with pytest.raises(DataError, match="rho_loop"):
        model_bench.quantizer(NSQ_LOOP.replace("rho_loop = 0.757\n", ""), tmp_path, 0.0)
    with pytest.raises(DataError, match="nsq_loop.txt"):
        model_bench.quantizer(NSQ_LOOP, tmp_path, 0.0)


def strobes(g, offset, count=200, seed=3):
    rng = np.random.default_rng(seed)
    tops = rng.uniform(-5e-3, 5e-3, (count, 4))
    residues = rng.uniform(-3e-3, 3e-3, (count, 4))
    decisions = (tops + g * residues + offset < 0).astype(int)
    return [{"trial_tops": list(t), "trial_res": list(r), "decisions": list(d)}
            for t, r, d in zip(tops, residues, decisions)]


@pytest.mark.parametrize("g, offset", [(3.5, 2e-3), (2.5, -1e-3)])
def test_pair_ratio_with_offset_brackets_the_true_ratio_and_offset(g, offset):
    low, high, offset_low, offset_high, misfits = blocks.pair_ratio_with_offset(strobes(g, offset), 0.0)
    assert misfits == 0
    assert low <= g <= high and high - low < 0.2 * g
    assert offset_low - 1e-4 <= offset <= offset_high + 1e-4


def test_pair_ratio_with_offset_counts_strobes_that_no_offset_in_the_window_explains():
    found = blocks.pair_ratio_with_offset(strobes(3.5, 4e-3), -4e-3, span_v=2e-3)
    assert found[4] > 0
    with pytest.raises(DataError):
        blocks.pair_ratio_with_offset([], 0.0)


def test_noise_terms_must_add_to_the_bench_total():
    text = "\n".join(f"{term}_uvrms = 3" for term in model_bench.NOISE_TERMS)
    terms, total = model_bench.noise_terms(text + f"\nin_uvrms = {3 * math.sqrt(6)}\n")
    assert total == pytest.approx(3 * math.sqrt(6)) and terms["kt_c"] == 3
    with pytest.raises(DataError):
        model_bench.noise_terms(text + "\nin_uvrms = 18\n")


def test_comparator_refers_the_1x_trip_and_keeps_the_4x_as_a_check():
    found = model_bench.comparator("echo line\noffset_1x_mv = 1.5\noffset_4x_mv = 0.375\n", 15.0)
    assert found["cmp_offset_fs"] == pytest.approx(-2 * 1.5 / (15 * 15.0))
    with pytest.raises(DataError):
        model_bench.comparator("mm_cmp: no decision\n", 15.0)


def test_model_figures_need_an_sndr(capsys):
    figures = model_bench.model_figures({"sndr_db": 88.0, "ntf": ([1.0, -2.0, 1.0], [1.0, -0.5, 0.25]), "hd2_db": -110})
    assert figures == {"sndr_db": 88.0, "hd2_db": -110.0}
    assert "NTF numerator +1.0000 -2.0000 +1.0000, denominator +1.0000 -0.5000 +0.2500" in capsys.readouterr().out
    with pytest.raises(DataError):
        model_bench.model_figures({"dr_db": 90.0})


def test_input_path_fails_on_a_garbled_record(tmp_path):
    (tmp_path / "held_levels.dat").write_text((CASES / "held_garbled.dat").read_text())
    with pytest.raises(DataError):
        model_bench.input_path(tmp_path)


def test_dac_units_fail_on_a_garbled_record(tmp_path):
    (tmp_path / "mm_dac.txt").write_text((CASES / "mm_garbled.txt").read_text())
    with pytest.raises(DataError):
        model_bench.dac_units(tmp_path)


def test_bench_exits_non_zero_without_the_corner_header(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env["SIGNOFF_DIR"] = str(tmp_path)
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "model.py")], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "SIGNOFF_HEADER" in result.stderr
    assert " = " not in result.stdout
