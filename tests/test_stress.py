from pathlib import Path

import pytest

from hacmon.stress import cell_devices, cell_node, check_table, read_stress, worst_stress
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
