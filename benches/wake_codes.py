"""The first 16 codes after wake-up against the 16 that follow, at a half-scale input."""

import numpy as np

from hacmon import bench, codes, wake
from hacmon.spicedata import DataError, read_wrdata

COUNT = 16
NAMES = ["code3", "code2", "code1", "code0", "valid", "inp", "inn"]


def measure():
    data = read_wrdata(bench.run_folder() / "wake_codes.dat", NAMES)
    edges, found = codes.sample_codes(data, bench.parameter("vddd"), delay=0.75 * bench.TICK)
    if len(edges) < 2 * COUNT:
        raise DataError(f"{len(edges)} codes, need {2 * COUNT}")

    window = (data["time"] >= edges[0] - bench.SAMPLE) & (data["time"] < edges[2 * COUNT - 1])
    input_fs = np.mean(data["inp"][window] - data["inn"][window]) / bench.FULL_SCALE_V
    first = found[:COUNT]
    later = found[COUNT:2 * COUNT]

    return {
        "shift_pct_fs": wake.code_shift(found, COUNT, COUNT),
        "first_mean_fs": float(np.mean(codes.level(first))),
        "later_mean_fs": float(np.mean(codes.level(later))),
        "input_fs": input_fs,
        "first_code": int(first[0]),
    }


if __name__ == "__main__":
    bench.main(measure)
