"""Wake-up time after PD release, with the OTA input common modes and ota1's tail read once a sample."""

import numpy as np

from hacmon import bench, wake
from hacmon.spicedata import read_wrdata

RELEASE = 2e-6
NAMES = ["valid", "y1p", "y1n", "y2p", "y2n", "sum1p", "sum1n", "sum2p", "sum2n", "tail1", "vdda"]


def measure():
    data = read_wrdata(bench.run_folder() / "wake.dat", NAMES)
    time, vddd = data["time"], bench.parameter("vddd")
    instants = wake.reading_times(time, data["valid"], vddd, RELEASE)

    def read(signal):
        return np.interp(instants, time, signal)

    common = {
        "y1": read((data["y1p"] + data["y1n"]) / 2),
        "y2": read((data["y2p"] + data["y2n"]) / 2),
    }
    first_valid = wake.first_rise(time, data["valid"], vddd / 2, RELEASE)
    figures = {"t_wake_us": 1e6 * wake.wake_time(instants, common, first_valid, RELEASE)}

    # one line a sample after release
    input1 = read((data["sum1p"] + data["sum1n"]) / 2)
    input2 = read((data["sum2p"] + data["sum2n"]) / 2)
    tail = read(data["vdda"] - data["tail1"])
    log = bench.run_folder() / "wake_samples.csv"
    np.savetxt(log, np.column_stack([instants * 1e6, common["y1"], common["y2"], input1, input2, tail]),
               delimiter=",", header="time_us,y1_cm_v,y2_cm_v,ota1_input_cm_v,ota2_input_cm_v,ota1_tail_vsd_v",
               comments="")

    figures["first_valid_us"] = 1e6 * (first_valid - RELEASE)
    figures["ota1_input_cm_max_v"] = float(np.max(input1))
    figures["ota2_input_cm_max_v"] = float(np.max(input2))
    figures["ota1_tail_vsd_min_v"] = float(np.min(tail))
    return figures


if __name__ == "__main__":
    bench.main(measure)
