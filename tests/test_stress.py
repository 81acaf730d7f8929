from pathlib import Path

import pytest

from hacmon.stress import cell_devices, cell_node, check_table, input_range, read_stress, worst_stress
from hacmon.spicedata import DataError
from post_runs import deck_name, run_post

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CELL = ROOT / "cells" / "bootsw.sp"


THREE = (0.1, -0.1, 0.2, -0.2, 0.3, -0.3)
FOUR = THREE + (0.4, -0.4, 0.5, -0.5, 0.6, -0.6)


def stress_line(window, side, device, nodes, values=THREE):
    # three pairs name drain, gate and source; six add the bulk
    names = " ".join(deck_name(node, side) for node in nodes[:3 if len(values) == 6 else 4])
    return f"stress {window} {side} {device} {names} " + " ".join(str(v) for v in values)


def full_table(windows=("base",), changes=None, bulk=False):
    changes = changes or {}
    lines = []
    for window in windows:
        for side in ("p", "n"):
            for device, nodes in cell_devices(CELL).items():
                values = changes.get((window, side, device), FOUR if bulk else THREE)
                lines.append(stress_line(window, side, device, nodes, values))
        lines += [f"input {window} inp 0.5 0.9", f"input {window} inn -0.05 0.4"]
        lines += [f"input {window} vbbp 0.01 0.9", f"input {window} vbbn -0.02 0.4"]
    return "\n".join(lines) + "\n"


def test_cell_devices_read_the_bootstrap_cell():
    devices = cell_devices(CELL)
    assert len(devices) == 34
    assert devices["xin"] == ("in", "g", "vbb", "vbb")
    assert devices["xs15"] == ("in", "g", "out15", "vbb")
    assert devices["xchg"] == ("vb", "g", "vdda", "vb")
    assert devices["xoff"] == ("ng", "ckb", "vssa", "vssa")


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


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_bulk_pair_in_either_order(tmp_path, order):
    # a gate-bulk of 1.55 V beats a drain-source of -1.52 V on another device
    rows = [FOUR[:6] + (1.55, -0.1, 0.2, -0.2, 0.3, -0.3), (0.2, -0.2, 0.3, -0.3, 0.4, -1.52) + FOUR[6:]]
    devices = ["xs7", "xprot"]
    changes = {("fs", "p", devices[i]): rows[i] for i in order}
    path = tmp_path / "stress.txt"
    path.write_text(full_table(windows=("fs", "x2"), changes=changes, bulk=True))
    table = read_stress(path)
    assert worst_stress(table["stress"], "fs") == (1.55, "p", "xs7", "gb")
    assert worst_stress(table["stress"], "x2") == (0.6, "p", "xchg", "sb")
    assert table["stress"][("fs", "p", "xs7")]["nodes"] == ("in", "g", "out7", "vbb")
    assert input_range(table, "fs", "vbbn") == (-0.02, 0.4)


def test_bulk_table_matches_the_cell(tmp_path):
    path = tmp_path / "stress.txt"
    path.write_text(full_table(windows=("fs", "x2"), bulk=True))
    check_table(read_stress(path)["stress"], cell_devices(CELL), ["fs", "x2"], bulk=True)


def test_bulk_asked_of_a_table_without_it_fails(tmp_path):
    path = tmp_path / "stress.txt"
    path.write_text(full_table(windows=("fs",)))
    table = read_stress(path)["stress"]
    check_table(table, cell_devices(CELL), ["fs"])
    with pytest.raises(DataError, match="no bulk pairs"):
        check_table(table, cell_devices(CELL), ["fs"], bulk=True)


def test_wrong_bulk_fails(tmp_path):
    text = full_table(windows=("fs",), bulk=True)
    text = text.replace("xs3 inp xdut.xbootp.g xdut.up3 xdut.xbootp.vbb", "xs3 inp xdut.xbootp.g xdut.up3 ground")
    path = tmp_path / "stress.txt"
    path.write_text(text)
    with pytest.raises(DataError, match="xs3"):
        check_table(read_stress(path)["stress"], cell_devices(CELL), ["fs"], bulk=True)


def test_missing_input_line_fails(tmp_path):
    path = tmp_path / "stress.txt"
    path.write_text(full_table(windows=("fs",), bulk=True))
    table = read_stress(path)
    with pytest.raises(DataError, match="vbbp"):
        input_range(table, "x2", "vbbp")


def test_garbled_bulk_table_fails(tmp_path):
    with pytest.raises(DataError):
        read_stress(CASES / "bootsw_stress_garbled.txt")
    text = full_table(windows=("fs",), bulk=True)
    short = "\n".join(line.rsplit(" ", 1)[0] if " xin " in line else line for line in text.splitlines())
    (tmp_path / "short.txt").write_text(short + "\n")
    with pytest.raises(DataError, match="unknown line"):
        read_stress(tmp_path / "short.txt")


def run_bootsw_post(folder):
    return run_post("bootsw", folder)


def test_bootsw_post_names_the_worst_pair(tmp_path):
    changes = {("fs", "n", "xprot"): FOUR[:4] + (1.47, -0.3) + FOUR[6:],
               ("x2", "p", "xxc"): FOUR[:6] + (0.4, -1.49) + FOUR[8:]}
    (tmp_path / "bootsw_stress.txt").write_text(full_table(windows=("fs", "x2"), changes=changes, bulk=True))
    result, figures = run_bootsw_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["vmax_dev_v"] == pytest.approx(1.47)
    assert figures["vmax_dev_2fs_v"] == pytest.approx(1.49)
    assert figures["vbb_min_v"] == pytest.approx(-0.02)
    assert figures["in_min_2fs_v"] == pytest.approx(-0.05)
    assert "drain-source 1.470 V on xprot of side n" in result.stdout
    assert "gate-bulk 1.490 V on xxc of side p" in result.stdout


def test_bootsw_post_fails_without_its_table_or_on_garbage(tmp_path):
    result, figures = run_bootsw_post(tmp_path)
    assert result.returncode != 0 and not figures
    (tmp_path / "bootsw_stress.txt").write_text((CASES / "bootsw_stress_garbled.txt").read_text())
    result, figures = run_bootsw_post(tmp_path)
    assert result.returncode != 0 and not figures
    (tmp_path / "bootsw_stress.txt").write_text(full_table(windows=("fs", "x2")))
    result, figures = run_bootsw_post(tmp_path)
    assert result.returncode != 0 and "no bulk pairs" in result.stderr
