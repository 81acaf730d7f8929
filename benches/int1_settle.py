"""Settling of the first integrator for a -1 FS and a +1 FS step."""

from hacmon import bench, settling
from hacmon.spicedata import read_wrdata

TICK = bench.TICK
WINDOW = 7 * TICK

# integrating phases of the two measured samples, each held for a second sample
STEPS = {"fall": (40.5 * TICK, 63.5 * TICK), "rise": (72.5 * TICK, 95.5 * TICK)}


def measure():
    data = read_wrdata(bench.run_folder() / "int1_settle.dat", ["y1p", "y1n"])
    time = data["time"]
    y1 = data["y1p"] - data["y1n"]

    figures = {}
    times = {}
    for name, (start, end) in STEPS.items():
        phase = (time >= start - TICK) & (time <= end - 0.05 * TICK)
        final = settling.final_value(time[phase], y1[phase], end - 0.5 * TICK, end - 0.05 * TICK)
        try:
            times[name] = settling.settling_time(time[phase], y1[phase], start, final)
        except settling.Unsettled:
            # never inside the band, so the held phase is only a lower bound on the time
            print(f"note: the {name} step does not settle within its held phase")
            times[name] = end - start
        figures[f"t_settle_{name}_ns"] = times[name] * 1e9
        figures[f"y1_after_{name}_v"] = final

    _, longest = settling.worst(times)
    figures["t_settle_ns"] = longest * 1e9
    figures["slack_ns"] = (WINDOW - longest) * 1e9
    return figures


if __name__ == "__main__":
    bench.main(measure)
