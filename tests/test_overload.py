import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from hacmon.overload import (cell_devices, cell_node, check_table, rail_codes, read_stress, recovery,
                             sample_inputs, worst_stress)
from hacmon.spicedata import DataError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CELL = ROOT / "cells" / "bootsw.sp"
DECK_NAMES = {"ck": "xdut.smp", "ckb": "xdut.smpb", "pda": "xdut.pda", "pdab": "xdut.pdab", "vdda": "vdda",
              "vssa": "ground"}


def deck_name(node, side):
    if node == "in":
        return f"in{side}"
    if node.startswith("out"):
        return f"xdut.u{side}{node[3:]}"
    return DECK_NAMES.get(node, f"xdut.xboot{side}.{node}")


def stress_line(window, side, device, nodes, values=(0.1, -0.1, 0.2, -0.2, 0.3, -0.3)):
    names = " ".join(deck_name(node, side) for node in nodes)
    return f"stress {window} {side} {device} {names} " + " ".join(str(v) for v in values)


def full_table(windows=("base",), changes=None):
    changes = changes or {}
    lines = []
    for window in windows:
        for side in ("p", "n"):
            for device, nodes in cell_devices(CELL).items():
                values = changes.get((window, side, device), (0.1, -0.1, 0.2, -0.2, 0.3, -0.3))
                lines.append(stress_line(window, side, device, nodes, values))
        lines += [f"input {window} inp 0.5 0.9", f"input {window} inn -0.05 0.4"]
    return "\n".join(lines) + "\n"


def test_cell_devices_read_the_bootstrap_cell():
    devices = cell_devices(CELL)
    assert len(devices) == 31
    assert devices["xin"] == ("in", "g", "vbb")
    assert devices["xs15"] == ("in", "g", "out15")
    assert devices["xchg"] == ("vb", "g", "vdda")


def test_missing_cell_fails(tmp_path):
    with pytest.raises(DataError):
        cell_devices(tmp_path / "none.sp")


def test_deck_names_map_to_cell_nodes():
    assert cell_node("xdut.xbootn.vbb", "n") == "vbb"
    assert cell_node("inn", "n") == "in"
    assert cell_node("xdut.un12", "n") == "out12"
    assert cell_node("ground", "p") == "vssa"
    with pytest.raises(DataError):
        cell_node("xdut.xbootp.g", "n")
    with pytest.raises(DataError):
        cell_node("inp", "n")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_pair_in_either_order(tmp_path, order):
    # a negative drain-source of 1.6 V beats a positive gate-source of 1.5 V
    rows = [(1.5, -0.2, 0.3, -0.3, 0.4, -0.4), (0.2, -0.2, 0.3, -0.3, 0.4, -1.6)]
    devices = ["xprot", "xin"]
    changes = {("base", "n", devices[i]): rows[i] for i in order}
    path = tmp_path / "stress.txt"
    path.write_text(full_table(changes=changes))
    table = read_stress(path)
    assert worst_stress(table["stress"], "base") == (1.6, "n", "xin", "ds")
    assert table["input"][("base", "inn")] == (-0.05, 0.4)


def test_full_table_matches_the_cell(tmp_path):
    path = tmp_path / "stress.txt"
    path.write_text(full_table(windows=("base", "x2")))
    check_table(read_stress(path)["stress"], cell_devices(CELL), ["base", "x2"])


def test_swapped_terminals_fail(tmp_path):
    text = full_table().replace("xin inp xdut.xbootp.g xdut.xbootp.vbb", "xin xdut.xbootp.vbb xdut.xbootp.g inp")
    path = tmp_path / "stress.txt"
    path.write_text(text)
    with pytest.raises(DataError, match="xin"):
        check_table(read_stress(path)["stress"], cell_devices(CELL), ["base"])


def test_missing_device_or_window_fails(tmp_path):
    lines = [line for line in full_table().splitlines() if " n xoff " not in line]
    path = tmp_path / "stress.txt"
    path.write_text("\n".join(lines) + "\n")
    table = read_stress(path)["stress"]
    with pytest.raises(DataError, match="xoff"):
        check_table(table, cell_devices(CELL), ["base"])
    with pytest.raises(DataError):
        check_table(table, cell_devices(CELL), ["x3"])


def test_garbled_or_empty_table_fails(tmp_path):
    with pytest.raises(DataError):
        read_stress(CASES / "overload_stress_garbled.txt")
    (tmp_path / "nan.txt").write_text(full_table(changes={("base", "p", "xoff"): (0.1, -0.1, "nan", 0, 0, 0)}))
    with pytest.raises(DataError, match="not a number"):
        read_stress(tmp_path / "nan.txt")
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(DataError):
        read_stress(tmp_path / "empty.txt")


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


def test_rail_codes_are_counted():
    assert rail_codes([15, 0, 12, 15, 3, 14]) == 3
    assert rail_codes([]) == 0


def test_recovery_never_reached_and_short_record():
    assert recovery([15] * 20, [0.5] * 20, 0) is None
    with pytest.raises(DataError):
        recovery([14] * 20, [13 / 15] * 20, 8)
    with pytest.raises(DataError):
        recovery([14] * 20, [13 / 15] * 19, 0)


def test_sample_inputs_average_each_sample():
    time = np.linspace(0, 4e-6, 4001)
    differential = np.where(time < 2e-6, 0.3, -0.6)
    values = sample_inputs(time, differential, np.array([1e-6, 2e-6, 3e-6]), 1e-6)
    assert values == pytest.approx([0.3, 0.3, -0.6], abs=1e-3)
    with pytest.raises(DataError):
        sample_inputs(time, differential, np.array([6e-6]), 1e-6)


def test_post_fails_without_its_records(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDDD="1.2", PYTHONPATH=str(ROOT))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "overload.py")], env=environment,
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0
    assert "boot_worst" not in result.stdout
