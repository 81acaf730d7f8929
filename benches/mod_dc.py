"""Half-scale mean code of the modulator against the voltage at its input."""

import numpy as np

from hacmon import bench, codes
from hacmon.spicedata import DataError, read_wrdata

SETTLE = 32
COUNT = 128
NAMES = ["code3", "code2", "code1", "code0", "valid", "inp", "inn", "y1p", "y1n", "y2p", "y2n"]


def measure():
    data = read_wrdata(bench.run_folder() / "mod_dc.dat", NAMES)
    edges, found = codes.sample_codes(data, bench.parameter("vddd"), delay=0.75 * bench.TICK)

    # input and integrator outputs averaged over the kept samples
    if len(edges) < SETTLE + COUNT:
        raise DataError(f"{len(edges)} codes, need {SETTLE + COUNT}")
    window = (data["time"] >= edges[SETTLE] - bench.SAMPLE) & (data["time"] < edges[SETTLE + COUNT - 1])
    input_fs = np.mean(data["inp"][window] - data["inn"][window]) / bench.FULL_SCALE_V
    error = codes.mean_code_error(found, input_fs, SETTLE, COUNT)

    return {
        "err_pct_fs": abs(error),
        "err_signed_pct_fs": error,
        "input_fs": input_fs,
        "y1_mean_fs": np.mean(data["y1p"][window] - data["y1n"][window]) / bench.FULL_SCALE_V,
        "y2_mean_fs": np.mean(data["y2p"][window] - data["y2n"][window]) / bench.FULL_SCALE_V,
        "codes": len(found),
    }


if __name__ == "__main__":
    bench.main(measure)
