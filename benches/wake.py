"""Wake-up time after PD release, with the OTA input common modes and ota1's tail per sample."""

import numpy as np

from hacmon import bench, wake
from hacmon.spicedata import read_wrdata

RELEASE = 5e-6
NAMES = ["valid", "y1p", "y1n", "y2p", "y2n", "sum1p", "sum1n", "sum2p", "sum2n", "tail1", "vdda"]


def measure():
    data = read_wrdata(bench.run_folder() / "wake.dat", NAMES)
    time = data["time"]
    common = {
        "y1": (data["y1p"] + data["y1n"]) / 2,
        "y2": (data["y2p"] + data["y2n"]) / 2,
    }
    figures = {"t_wake_us": 1e6 * wake.wake_time(time, common, data["valid"], RELEASE, bench.parameter("vddd"))}

    # one line a sample after release, taken at the end of each sample
    ends = np.arange(RELEASE + bench.SAMPLE, time[-1], bench.SAMPLE)
    input1 = np.interp(ends, time, (data["sum1p"] + data["sum1n"]) / 2)
    input2 = np.interp(ends, time, (data["sum2p"] + data["sum2n"]) / 2)
    tail = np.interp(ends, time, data["vdda"] - data["tail1"])
    log = bench.run_folder() / "wake_samples.csv"
    np.savetxt(log, np.column_stack([ends * 1e6, input1, input2, tail]), delimiter=",",
               header="time_us,ota1_input_cm_v,ota2_input_cm_v,ota1_tail_vsd_v", comments="")

    figures["ota1_input_cm_max_v"] = float(np.max(input1))
    figures["ota2_input_cm_max_v"] = float(np.max(input2))
    figures["ota1_tail_vsd_min_v"] = float(np.min(tail))
    return figures


if __name__ == "__main__":
    bench.main(measure)
