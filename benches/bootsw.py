"""Worst terminal pair of every bootstrap device on both sides, within +-FS and up to 2 FS."""

from pathlib import Path

from hacmon import bench
from hacmon.stress import PAIR_NAMES, cell_devices, check_table, input_range, read_stress, worst_stress

ROOT = Path(__file__).resolve().parents[1]

# window in the deck, suffix of its figures, and its words in the log
WINDOWS = {"fs": ("", "within +-FS"), "x2": ("_2fs", "up to 2 FS")}


def measure():
    table = read_stress(bench.run_folder() / "bootsw_stress.txt")
    check_table(table["stress"], cell_devices(ROOT / "cells" / "bootsw.sp"), list(WINDOWS), bulk=True)

    figures = {}
    for window, (suffix, words) in WINDOWS.items():
        worst, side, device, pair = worst_stress(table["stress"], window)
        print(f"{words}: worst {PAIR_NAMES[pair]} {worst:.3f} V on {device} of side {side}")
        figures[f"vmax_dev{suffix}_v"] = worst
        figures[f"vbb_min{suffix}_v"] = min(input_range(table, window, node)[0] for node in ("vbbp", "vbbn"))
        figures[f"in_min{suffix}_v"] = min(input_range(table, window, node)[0] for node in ("inp", "inn"))
        figures[f"in_max{suffix}_v"] = max(input_range(table, window, node)[1] for node in ("inp", "inn"))
    return figures


if __name__ == "__main__":
    bench.main(measure)
