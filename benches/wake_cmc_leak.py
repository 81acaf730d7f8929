"""Drift of each common mode within a settled sample, from tick 0.9 to tick 15.9."""

import numpy as np

from hacmon import bench, wake
from hacmon.spicedata import read_wrdata

RELEASE = 50e-9
NAMES = ["valid", "y1p", "y1n", "y2p", "y2n", "cmc1", "cmc2"]

# wake read at most 7.00 us at any corner in the CI rehearsal, so every sample from 10 us after
# release counts as settled
SETTLED_FROM = RELEASE + 10e-6


def measure():
    data = read_wrdata(bench.run_folder() / "wake_cmc_leak.dat", NAMES)
    signals = {
        "y1_cm": (data["y1p"] + data["y1n"]) / 2,
        "cmc1": data["cmc1"],
        "y2_cm": (data["y2p"] + data["y2n"]) / 2,
        "cmc2": data["cmc2"],
    }
    instants, drift = wake.sample_drift(data["time"], signals, data["valid"], bench.parameter("vddd"), RELEASE,
                                        SETTLED_FROM)

    # one line a settled sample
    np.savetxt(bench.run_folder() / "wake_cmc_leak_samples.csv",
               np.column_stack([instants * 1e6] + [1e3 * drift[name] for name in signals]),
               delimiter=",", header="time_us," + ",".join(f"{name}_drift_mv" for name in signals), comments="")

    worst = {name: wake.worst_difference(drift[name], np.zeros_like(drift[name])) for name in signals}
    figures = {f"{name}_drift_mv": 1e3 * worst[name] for name in signals}
    figures["ota1_drift_mv"] = 1e3 * max(abs(worst["y1_cm"]), abs(worst["cmc1"]))
    figures["ota2_drift_mv"] = 1e3 * max(abs(worst["y2_cm"]), abs(worst["cmc2"]))
    figures["settled_samples"] = len(instants)
    return figures


if __name__ == "__main__":
    bench.main(measure)
