"""Recovery after 12 samples at 2 FS, detector resets, and bootstrap stress in the overload."""

import csv
from pathlib import Path

import numpy as np

from hacmon import bench, codes, model
from hacmon.overload import codes_by_sample, recovery, recovery_figure, resets, sample_grid
from hacmon.stress import PAIR_NAMES, cell_devices, check_table, read_stress, worst_stress
from hacmon.spicedata import DataError, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
NAMES = ["code3", "code2", "code1", "code0", "valid", "ovl", "inp", "inn", "y1p", "y1n", "y2p", "y2n"]
WINDOW = 16

# sequencer samples as the deck drives them: the first code, the 2 FS samples, the first back at 0.5 FS
FIRST_CODE = 3
OVERLOAD = (8, 20)

# VALID rises at tick 6.5, the units stop tracking at 7.5, and the bottom plates of Cf1 and Cf2
# sit on y1 and y2 from 0.5 to 2.0
VALID_TICK = 6.5
SAMPLING_TICK = 7.5
STATE_TICK = 1.25


def simulated_cell(folder):
    """The bootstrap subcircuit of the netlist the run simulated, or the tree's cell without one."""
    netlist = folder / "cells.spice"
    if not netlist.is_file():
        return ROOT / "cells" / "bootsw.sp"
    lines = netlist.read_text().splitlines()
    starts = [n for n, line in enumerate(lines) if line.lower().startswith(".subckt bootsw ")]
    ends = [n for n, line in enumerate(lines) if line.lower().startswith(".ends bootsw")]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise DataError(f"{netlist}: no single bootsw subcircuit")
    cell = folder / "bootsw_simulated.sp"
    cell.write_text("\n".join(lines[starts[0]:ends[0] + 1]) + "\n")
    return cell


def common_mode(data, positive, negative, instants):
    return np.interp(instants, data["time"], (data[positive] + data[negative]) / 2)


def check_inputs(inputs, first_code=FIRST_CODE, overload=OVERLOAD):
    """Fail unless the 2 FS samples and only they lie above 1.5 FS."""
    numbers = np.arange(len(inputs)) + first_code
    inside = (numbers >= overload[0]) & (numbers < overload[1])
    if len(inputs) <= overload[1] - first_code:
        raise DataError(f"{len(inputs)} samples from the first code, the overload needs more")
    if np.any(inputs[inside] < 1.5) or np.any(inputs[~inside] > 1.0):
        raise DataError("the input is not at 2 FS in exactly the overload samples")


def rises(levels):
    """Low-to-high changes in a 0/1 series."""
    levels = np.asarray(levels, dtype=bool)
    return int(np.count_nonzero(levels[1:] & ~levels[:-1]))


def write_states(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["sample", "time_s", "input_fs", "code", "ovl", "y1_fs", "y2_fs", "y1_cm_v", "y2_cm_v"])
        writer.writerows(rows)


def measure():
    folder = bench.run_folder()
    vddd = bench.parameter("vddd")

    # bootstrap stress over the 2 FS window
    table = read_stress(folder / "overload_stress.txt")
    check_table(table["stress"], cell_devices(simulated_cell(folder)), ["x2"], bulk=True)
    worst, side, device, pair = worst_stress(table["stress"], "x2")
    print(f"2 FS window: worst {PAIR_NAMES[pair]} {worst:.3f} V on {device} of side {side}")
    figures = {"boot_worst_v": worst,
               "inp_max_v": table["input"][("x2", "inp")][1],
               "inn_min_v": table["input"][("x2", "inn")][0]}

    # codes on the sample grid, RESET where a sample gave none
    data = read_wrdata(folder / "overload.dat", NAMES)
    edges, found = codes.sample_codes(data, vddd, delay=0.75 * bench.TICK)
    found_codes = codes_by_sample(sample_grid(edges, bench.SAMPLE), found)
    starts = edges[0] - VALID_TICK * bench.TICK + bench.SAMPLE * np.arange(len(found_codes))
    if starts[-1] + SAMPLING_TICK * bench.TICK > data["time"][-1]:
        raise DataError("the record ends before the last sampling instant")

    inputs = codes.differential_fs(data, "inp", "inn", starts + SAMPLING_TICK * bench.TICK)
    check_inputs(inputs)
    back = OVERLOAD[1] - FIRST_CODE

    # the transistor loop and the ideal loop with its detector on the same input samples
    ideal_codes = model.run(model.Loop(), inputs)
    recovered = recovery(found_codes, inputs, back, WINDOW)
    ideal_recovered = recovery(ideal_codes, inputs, back, WINDOW)
    figures["recover_samples"] = recovery_figure(found_codes, inputs, back, WINDOW)
    figures["recovered"] = int(recovered is not None)
    figures["ideal_recover_samples"] = recovery_figure(ideal_codes, inputs, back, WINDOW)
    figures["ideal_recovered"] = int(ideal_recovered is not None)
    figures["resets"] = resets(found_codes)
    figures["ideal_resets"] = resets(ideal_codes)

    # loop states once a sample, and OVL after each code
    state_instants = starts + STATE_TICK * bench.TICK
    y1 = codes.differential_fs(data, "y1p", "y1n", state_instants)
    y2 = codes.differential_fs(data, "y2p", "y2n", state_instants)
    y1_cm = common_mode(data, "y1p", "y1n", state_instants)
    y2_cm = common_mode(data, "y2p", "y2n", state_instants)
    ovl = np.interp(starts + SAMPLING_TICK * bench.TICK, data["time"], data["ovl"]) > vddd / 2
    rows = [(n + FIRST_CODE, f"{state_instants[n]:.9e}", f"{inputs[n]:.5f}", int(found_codes[n]), int(ovl[n]),
             f"{y1[n]:.5f}", f"{y2[n]:.5f}", f"{y1_cm[n]:.5f}", f"{y2_cm[n]:.5f}") for n in range(len(found_codes))]
    write_states(folder / "overload_states.csv", rows)

    inside = slice(OVERLOAD[0] - FIRST_CODE, back)
    figures["overload_input_fs"] = np.mean(inputs[inside])
    figures["back_input_fs"] = np.mean(inputs[back:])
    figures["y1_peak_fs"] = np.max(np.abs(y1))
    figures["y2_peak_fs"] = np.max(np.abs(y2))
    figures["ovl_rises"] = rises(ovl)
    figures["codes"] = len(found)
    return figures


if __name__ == "__main__":
    bench.main(measure)
