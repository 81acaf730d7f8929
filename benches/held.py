"""Held minus tracked input of the DAC units at five input levels."""

from hacmon import bench, held
from hacmon.spicedata import read_wrdata

TICK = bench.TICK
NAMES = ["smp", "smpt", "topp", "topn", "botp", "botn", "gatep", "gaten"]

# sample of each level; sample 0 only settles the bench
LEVELS = {"0": 1, "p05": 2, "m05": 3, "p09": 4, "m09": 5}

# read just before SMPT opens, after SMP has opened, and once the DAC step has settled
TRACK = 7.45 * TICK
HOLD = 8.45 * TICK
STEPPED = 10.0 * TICK


def measure():
    data = read_wrdata(bench.run_folder() / "held.dat", NAMES)
    time = data["time"]

    figures = {}
    tracked = []
    for level, sample in LEVELS.items():
        start = sample * bench.SAMPLE
        error, input_v = held.held_error(time, data, start + TRACK, start + HOLD, start + STEPPED)
        figures[f"held_error_pct_fs_{level}"] = 100 * error / bench.FULL_SCALE_V
        tracked.append(f"{level} at {input_v / bench.FULL_SCALE_V:+.3f}")

    _, largest = held.worst(figures)
    print("note: tracked inputs in FS, " + ", ".join(tracked))
    return {"held_error_pct_fs": abs(largest), **figures}


if __name__ == "__main__":
    bench.main(measure)
