"""The first 16 codes after wake-up against a run of the same input that never powered down."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

from hacmon import bench, codes, wake
from hacmon.spicedata import DataError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
STANDARD_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
COUNT = 16
STEADY_SKIP = 20
RELEASE = {"wake_codes": 2e-6, "wake_steady": 50e-9}
NAMES = ["code3", "code2", "code1", "code0", "valid", "sum1p", "sum1n", "sum2p", "sum2n", "tail1", "vdda"]
INCLUDE = re.compile(r"^\.include\s+\$ROOT/(\S+)\s*$", re.IGNORECASE)


def inline(path):
    """Deck lines with every $ROOT include replaced by the file's own lines."""
    lines = []
    for line in Path(path).read_text().splitlines():
        found = INCLUDE.match(line)
        if found:
            lines += inline(ROOT / found.group(1))
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return lines


def setting(name):
    if name not in os.environ:
        raise DataError(f"{name} is not set")
    return os.environ[name]


# Each deck runs in an ngspice process of its own. The Icarus shim of d_cosim serves one instance a
# process, and a second modulator in the deck, or a second run after reset, finds it with no ports.
def simulate(name):
    """Run benches/NAME.sp on this corner's models and cells, and read what it wrote."""
    folder = bench.run_folder()
    title, *body = inline(ROOT / "benches" / f"{name}.sp")
    header = [title,
              f".include {setting('SIGNOFF_HEADER')}",
              f".include {setting('SIGNOFF_NETLIST')}",
              f".include {Path(setting('PDK_ROOT')) / STANDARD_CELLS}"]
    (folder / f"{name}.sp").write_text("\n".join(header + body) + "\n")

    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise DataError(f"ngspice stopped with code {result.returncode} on {name}, see {name}.log")
    return read_wrdata(folder / f"{name}.dat", NAMES)


def per_sample(data, vddd, release, skip):
    """Codes and tick-15.9 readings of the COUNT samples from the first VALID's sample plus `skip`."""
    time = data["time"]
    found = codes.sample_codes(data, vddd, delay=0.75 * bench.TICK)[1]
    if len(found) < skip + COUNT:
        raise DataError(f"{len(found)} codes, need {skip + COUNT}")

    instants = wake.reading_times(time, data["valid"], vddd, release)
    start = wake.sample_index(instants, wake.first_rise(time, data["valid"], vddd / 2, release)) + skip
    if start + COUNT > len(instants):
        raise DataError(f"{len(instants)} readings, need {start + COUNT}")
    instants = instants[start:start + COUNT]

    def read(signal):
        return np.interp(instants, time, signal)

    return found[skip:skip + COUNT], {
        "ota1_input_cm": read((data["sum1p"] + data["sum1n"]) / 2),
        "ota2_input_cm": read((data["sum2p"] + data["sum2n"]) / 2),
        "ota1_tail_vsd": read(data["vdda"] - data["tail1"]),
    }


def measure():
    vddd = bench.parameter("vddd")
    woken, woken_readings = per_sample(simulate("wake_codes"), vddd, RELEASE["wake_codes"], 0)
    steady, steady_readings = per_sample(simulate("wake_steady"), vddd, RELEASE["wake_steady"], STEADY_SKIP)
    shift, differing = wake.code_difference(woken, steady)

    # one line a compared sample
    names = list(woken_readings)
    table = np.column_stack([np.arange(COUNT), woken, steady]
                            + [woken_readings[name] for name in names] + [steady_readings[name] for name in names])
    header = ",".join(["sample", "woken_code", "steady_code"] + [f"woken_{name}_v" for name in names]
                      + [f"steady_{name}_v" for name in names])
    np.savetxt(bench.run_folder() / "wake_codes_samples.csv", table, delimiter=",", header=header, comments="",
               fmt=["%d", "%d", "%d"] + ["%.6f"] * (2 * len(names)))

    figures = {
        "shift_pct_fs": abs(shift),
        "shift_signed_pct_fs": shift,
        "codes_differing": differing,
        "woken_mean_fs": float(np.mean(codes.level(woken))),
        "steady_mean_fs": float(np.mean(codes.level(steady))),
    }
    for name in names:
        figures[f"{name}_distance_mv"] = 1e3 * abs(wake.worst_difference(woken_readings[name], steady_readings[name]))
    return figures


if __name__ == "__main__":
    bench.main(measure)
