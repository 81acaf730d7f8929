from pathlib import Path

import numpy as np
import pytest

from hacmon.model import RESET
from hacmon.overload import codes_by_sample, recovery, recovery_figure, resets, sample_grid
from hacmon.spicedata import DataError
from post_runs import deck_name, run_post

ROOT = Path(__file__).resolve().parents[1]


def test_recovery_counts_samples_to_the_window():
    # input at code 14's level; five pegged codes, then code 14 throughout
    level14 = 13 / 15
    codes = [15] * 5 + [14] * 30
    inputs = [level14] * 35
    # the window from code 4 holds one pegged code: 0.83% FS off, inside 1%
    assert recovery(codes, inputs, 0) == 4
    assert recovery(codes, inputs, 0, tolerance_pct=0.5) == 5
    assert recovery(codes, inputs, 2) == 2


def test_a_swing_between_end_codes_is_not_recovered():
    # the first window of twelve 15s and four 0s averages to 0.5, the later ones do not
    codes = [15] * 12 + [0] * 14 + [15] * 10
    assert recovery(codes, [0.5] * len(codes), 0) is None
    settled = recovery(codes + [11, 12] * 12, [0.5] * len(codes) + [8 / 15] * 24, 0)
    assert settled is not None and settled > 20


def test_recovery_never_reached_and_short_record():
    assert recovery([15] * 20, [0.5] * 20, 0) is None
    with pytest.raises(DataError):
        recovery([14] * 20, [13 / 15] * 20, 8)
    with pytest.raises(DataError):
        recovery([14] * 20, [13 / 15] * 19, 0)


def test_post_fails_without_its_records(tmp_path):
    result, _ = run_post("overload", tmp_path, vddd=1.2)
    assert result.returncode != 0
    assert "boot_worst" not in result.stdout


def test_recovery_skips_reset_samples():
    # a reset sample at 3 gives no code; the windows take the next 16 codes, and the window from
    # sample 2 holds one pegged code, 0.83% FS off
    level14 = 13 / 15
    codes = [15, 15, 15, RESET] + [14] * 20
    inputs = [level14] * 24
    assert recovery(codes, inputs, 0) == 2
    assert recovery(codes, inputs, 0, tolerance_pct=0.5) == 4
    assert recovery(codes, inputs, 3) == 1
    assert resets(codes) == 1


def test_unrecovered_record_prints_one_past_its_largest_count():
    codes = [15] * 12 + [0] * 14 + [15] * 10
    assert recovery_figure(codes, [0.5] * len(codes), 0) == len(codes) - 16 + 1
    assert recovery_figure(codes, [0.5] * len(codes), 4) == len(codes) - 16 - 4 + 1
    assert recovery_figure([14] * 20, [13 / 15] * 20, 2) == 0


def test_code_out_of_range_fails():
    with pytest.raises(DataError):
        recovery([16] * 20, [0.5] * 20, 0)


def test_sample_grid_marks_missing_samples():
    period = 1e-6
    edges = 3.5e-6 + period * np.array([0, 1, 2, 4, 5])
    numbers = sample_grid(edges + np.array([0, 2e-9, -3e-9, 1e-9, 0]), period)
    assert list(numbers) == [0, 1, 2, 4, 5]
    assert list(codes_by_sample(numbers, [3, 4, 5, 6, 7])) == [3, 4, 5, RESET, 6, 7]
    with pytest.raises(DataError):
        sample_grid(edges + np.array([0, 0, 0.3e-6, 0, 0]), period)
    with pytest.raises(DataError):
        sample_grid([], period)


# whole post script on a made-up record

TICK = 1 / 16.384e6
SAMPLE = 16 * TICK
START = 0.6414e-6
CELL = ROOT / "cells" / "bootsw.sp"


def stress_table(changes=None, leave_out=None):
    from hacmon.stress import cell_devices

    changes = changes or {}
    lines = []
    for side in ("p", "n"):
        for device, nodes in cell_devices(CELL).items():
            if (side, device) == leave_out:
                continue
            names = " ".join(deck_name(node, side) for node in nodes)
            values = changes.get((side, device), (0.5, -0.5, 0.6, -0.6, 0.7, -0.7)) + (0.4, -0.4) * 3
            lines.append(f"stress x2 {side} {device} {names} " + " ".join(str(v) for v in values))
    lines += ["input x2 inp 0.6 1.21", "input x2 inn -0.01 0.6"]
    return "\n".join(lines) + "\n"


def record(sample_codes, inputs_v, resets=()):
    """wrdata text of a run: sample_codes[s] is the code of sequencer sample s, None for none."""
    count = len(sample_codes)
    time = np.arange(0, START + count * SAMPLE, TICK / 8)
    sample = np.floor((time - START) / SAMPLE).astype(int)
    tick = (time - START) / TICK - 16 * sample
    inside = (sample >= 0) & (sample < count)
    index = np.clip(sample, 0, count - 1)
    has_code = np.array([code is not None for code in sample_codes])
    valid = inside & has_code[index] & (tick >= 6.5) & (tick < 8.0)

    # CODE changes at 6.5 of each sample that has one
    shown = np.zeros(len(time), dtype=int)
    last = 0
    for n, t in enumerate(time):
        s = index[n]
        if inside[n] and sample_codes[s] is not None and tick[n] >= 6.5:
            last = sample_codes[s]
        elif inside[n] and s > 0 and tick[n] < 6.5:
            earlier = [c for c in sample_codes[:s] if c is not None]
            last = earlier[-1] if earlier else 0
        shown[n] = last
    columns = [((shown >> bit) & 1) * 1.2 for bit in (3, 2, 1, 0)]
    columns.append(valid * 1.2)
    columns.append(np.isin(index, list(resets)) * inside * 1.2)
    differential = np.asarray(inputs_v)[index]
    columns += [0.6 + differential / 2, 0.6 - differential / 2]
    columns += [0.7 + 0.05 * np.ones(len(time)), 0.7 - 0.05 * np.ones(len(time)), 0.65 + 0 * time, 0.65 + 0 * time]
    table = np.column_stack([value for column in columns for value in (time, column)])
    return "\n".join(" ".join(f"{v:.9g}" for v in row) for row in table) + "\n"


def overload_case(after):
    """Wake, 5 samples at code 11, 11 at 15 and a reset during 2 FS, then `after` from sample 20."""
    level11 = 7 / 15 * 0.6
    sample_codes = [None] * 3 + [11] * 5 + [15] * 11 + [None] + list(after)
    inputs = [level11] * 8 + [1.2] * 12 + [level11] * len(after)
    return sample_codes, inputs


def run_overload_post(folder, text_stress, text_record):
    (folder / "overload_stress.txt").write_text(text_stress)
    (folder / "overload.dat").write_text(text_record)
    return run_post("overload", folder, vddd=1.2)


def test_post_counts_recovery_and_resets(tmp_path):
    sample_codes, inputs = overload_case([15] * 5 + [11] * 29)
    result, figures = run_overload_post(tmp_path, stress_table(), record(sample_codes, inputs, resets=[19]))
    assert result.returncode == 0, result.stderr
    # the window from sample 24 still holds a 15, 3.3% FS off
    assert figures["recover_samples"] == 5
    assert figures["recovered"] == 1
    assert figures["resets"] == 1
    assert figures["ovl_rises"] == 1
    assert figures["overload_input_fs"] == pytest.approx(2.0)
    assert figures["back_input_fs"] == pytest.approx(7 / 15)
    assert figures["y1_peak_fs"] == pytest.approx(0.1 / 0.6, rel=1e-5)
    assert figures["codes"] == 5 + 11 + 34
    states = (tmp_path / "overload_states.csv").read_text().splitlines()
    assert len(states) == 1 + 51
    assert states[1 + 19 - 3].split(",")[3:5] == ["-1", "1"]


def test_post_an_unrecovered_loop_prints_above_the_limit(tmp_path):
    sample_codes, inputs = overload_case(([15] * 6 + [0] * 6) * 2 + [15] * 6 + [0] * 4)
    result, figures = run_overload_post(tmp_path, stress_table(), record(sample_codes, inputs, resets=[19]))
    assert result.returncode == 0, result.stderr
    # 34 codes after the input returns: the last window starts 18 samples in
    assert figures["recovered"] == 0
    assert figures["recover_samples"] == 19


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_post_picks_the_worst_device_in_either_order(tmp_path, order):
    picks = [(("n", "xbot"), (0.2, -0.2, 0.3, -0.3, 1.56, -0.4)), (("p", "xin"), (1.52, -0.2, 0.3, -0.3, 0.4, -0.4))]
    # the bulk pairs of every row sit at 0.4 V
    changes = dict(picks[i] for i in order)
    sample_codes, inputs = overload_case([11] * 34)
    result, figures = run_overload_post(tmp_path, stress_table(changes), record(sample_codes, inputs, resets=[19]))
    assert result.returncode == 0, result.stderr
    assert figures["boot_worst_v"] == pytest.approx(1.56)
    assert figures["inn_min_v"] == pytest.approx(-0.01)
    assert "drain-source 1.560 V on xbot of side n" in result.stdout


def test_post_fails_on_a_table_without_the_bulk(tmp_path):
    lines = []
    for line in stress_table().splitlines():
        fields = line.split()
        lines.append(" ".join(fields[:7] + fields[8:14]) if fields[0] == "stress" else line)
    sample_codes, inputs = overload_case([11] * 34)
    result, _ = run_overload_post(tmp_path, "\n".join(lines) + "\n", record(sample_codes, inputs, resets=[19]))
    assert result.returncode != 0
    assert "bulk" in result.stderr


def test_post_fails_on_a_device_missing_from_the_table(tmp_path):
    sample_codes, inputs = overload_case([11] * 34)
    result, _ = run_overload_post(tmp_path, stress_table(leave_out=("n", "xoff")), record(sample_codes, inputs, resets=[19]))
    assert result.returncode != 0
    assert "recover_samples" not in result.stdout


def test_post_fails_when_the_overload_is_not_where_the_deck_puts_it(tmp_path):
    sample_codes, inputs = overload_case([11] * 34)
    inputs[19] = inputs[3]
    result, _ = run_overload_post(tmp_path, stress_table(), record(sample_codes, inputs, resets=[19]))
    assert result.returncode != 0
    assert "2 FS" in result.stderr


def test_post_fails_on_a_garbled_record(tmp_path):
    text = (ROOT / "tests" / "cases" / "overload_garbled.dat").read_text()
    result, _ = run_overload_post(tmp_path, stress_table(), text)
    assert result.returncode != 0
    assert "recover_samples" not in result.stdout


def load_post():
    import importlib.util

    spec = importlib.util.spec_from_file_location("overload_post", ROOT / "benches" / "overload.py")
    post = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(post)
    return post


def test_the_table_is_checked_against_the_simulated_cell(tmp_path):
    from hacmon.stress import cell_devices

    post = load_post()
    assert post.simulated_cell(tmp_path) == ROOT / "cells" / "bootsw.sp"
    netlist = [".subckt other A B", "xa A B A A sg13_lv_nmos w=1u l=0.13u", ".ends other",
               ".subckt bootsw IN OUT1 CK VDDA VSSA", "xs1 IN g OUT1 vbb sg13_lv_nmos w=0.5u l=0.13u",
               ".ends bootsw"]
    (tmp_path / "cells.spice").write_text("\n".join(netlist) + "\n")
    assert cell_devices(post.simulated_cell(tmp_path)) == {"xs1": ("in", "g", "out1", "vbb")}
    (tmp_path / "cells.spice").write_text("\n".join(netlist[:3]) + "\n")
    with pytest.raises(DataError):
        post.simulated_cell(tmp_path)
