"""Bootstrap stress, input below ground and recovery after overloads of 1.5, 2 and 3 FS."""

from pathlib import Path

import numpy as np

from hacmon import bench, codes, model
from hacmon.overload import rail_codes, recovery, sample_inputs
from hacmon.stress import cell_devices, check_table, read_stress, worst_stress
from hacmon.spicedata import DataError, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
NAMES = ["code3", "code2", "code1", "code0", "valid", "inp", "inn"]

# window name, overload start and return to -1 dBFS, in samples, as the deck drives them
LEVELS = [("x1p5", 24, 36), ("x2", 72, 84), ("x3", 120, 132)]
BASE = ("base", 8, 24)
WINDOW = 16
PAIR_NAMES = {"gs": "gate-source", "gd": "gate-drain", "ds": "drain-source"}


def measure():
    folder = bench.run_folder()
    table = read_stress(folder / "overload_stress.txt")
    check_table(table["stress"], cell_devices(ROOT / "cells" / "bootsw.sp"),
                [BASE[0]] + [name for name, _, _ in LEVELS])

    data = read_wrdata(folder / "overload.dat", NAMES)
    edges, found = codes.sample_codes(data, bench.parameter("vddd"), delay=0.75 * bench.TICK)
    inputs = sample_inputs(data["time"], data["inp"] - data["inn"], edges, bench.SAMPLE) / bench.FULL_SCALE_V
    ideal = model.run(model.Loop(), inputs)

    def first_code(sample):
        return int(np.searchsorted(edges, sample * bench.SAMPLE))

    figures = {}
    _, start, stop = BASE
    first, last = first_code(start), first_code(stop)
    if last - first < WINDOW:
        raise DataError(f"{last - first} codes before the first overload, need {WINDOW}")
    figures["base_err_pct_fs"] = 100 * (np.mean(codes.level(found[last - WINDOW:last]))
                                        - np.mean(inputs[last - WINDOW:last]))
    figures["base_input_fs"] = np.mean(inputs[last - WINDOW:last])
    figures["boot_worst_base_v"] = worst_stress(table["stress"], BASE[0])[0]

    for index, (name, start, stop) in enumerate(LEVELS):
        worst, side, device, pair = worst_stress(table["stress"], name)
        print(f"{name}: worst {PAIR_NAMES[pair]} {worst:.3f} V on {device} of side {side}")
        figures[f"boot_worst_{name}_v"] = worst
        lows = {node: table["input"][(name, node)][0] for node in ("inp", "inn")}
        figures[f"inp_min_{name}_v"] = lows["inp"]
        figures[f"inp_max_{name}_v"] = table["input"][(name, "inp")][1]
        figures[f"inn_min_{name}_v"] = lows["inn"]
        figures[f"below_ground_{name}"] = int(min(lows.values()) < 0)

        overload = first_code(start)
        figures[f"overload_input_{name}_fs"] = np.mean(inputs[overload + 2:first_code(stop)])
        # an unrecovered run prints one more than the largest count its record could show
        back = first_code(stop)
        end = first_code(LEVELS[index + 1][1]) if index + 1 < len(LEVELS) else len(found)
        given = end - WINDOW - back + 1
        samples = recovery(found[:end], inputs[:end], back, WINDOW)
        ideal_samples = recovery(ideal[:end], inputs[:end], back, WINDOW)
        figures[f"recovered_{name}"] = int(samples is not None)
        figures[f"recover_{name}_samples"] = samples if samples is not None else given
        figures[f"ideal_recovered_{name}"] = int(ideal_samples is not None)
        figures[f"ideal_recover_{name}_samples"] = ideal_samples if ideal_samples is not None else given
        figures[f"rail_codes_{name}"] = rail_codes(found[end - WINDOW:end])
        figures[f"ideal_rail_codes_{name}"] = rail_codes(ideal[end - WINDOW:end])
    figures["codes"] = len(found)
    return figures


if __name__ == "__main__":
    bench.main(measure)
