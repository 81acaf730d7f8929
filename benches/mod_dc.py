"""Half-scale mean code of the modulator against its input at the sampling instant, with the window term."""

import numpy as np

from hacmon import bench, codes, model
from hacmon.spicedata import read_wrdata

SETTLE = 32
COUNT = 128
NAMES = ["code3", "code2", "code1", "code0", "valid", "inp", "inn", "y1p", "y1n", "y2p", "y2n"]


def measure():
    data = read_wrdata(bench.run_folder() / "mod_dc.dat", NAMES)

    # inputs and y1 where the units stop tracking, one reading past the window for y1
    found, instants = bench.sampled_codes(data, bench.parameter("vddd"), SETTLE + COUNT + 1)
    u = codes.differential_fs(data, "inp", "inn", instants)
    y1 = codes.differential_fs(data, "y1p", "y1n", instants)
    y2 = codes.differential_fs(data, "y2p", "y2n", instants)
    kept = slice(SETTLE, SETTLE + COUNT)
    input_fs = np.mean(u[kept])

    loop = model.Loop()
    error = codes.mean_code_error(found, input_fs, SETTLE, COUNT)
    window = codes.window_term(y1, SETTLE, COUNT, loop.c1)

    # the pins' mean over each sample, which holds the units' pull as they start tracking
    edges = instants - bench.SAMPLING_DELAY
    pins = (data["time"] >= edges[SETTLE] - bench.SAMPLE) & (data["time"] < edges[SETTLE + COUNT - 1])
    pins_mean_fs = np.mean(data["inp"][pins] - data["inn"][pins]) / bench.FULL_SCALE_V

    ideal = model.states(loop, u[:SETTLE + COUNT])
    return {
        "err_pct_fs": abs(error),
        "err_signed_pct_fs": error,
        "window_pct_fs": window,
        "err_corrected_pct_fs": error + window,
        "input_fs": input_fs,
        "pins_mean_fs": pins_mean_fs,
        "y1_mean_fs": np.mean(y1[kept]),
        "y2_mean_fs": np.mean(y2[kept]),
        "ideal_y2_mean_fs": np.mean(ideal["y2"][kept]),
        "codes": len(found),
    }


if __name__ == "__main__":
    bench.main(measure)
