"""Stand-in for ngspice in the agree tests: the model's own codes, some moved by one level."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from hacmon import modulator

TICK = 1 / 16.384e6
VDDD = 1.2
VCM = 0.6
POINTS_A_TICK = 8
SAMPLES = 162
SETTLE = 32

# codes moved up (or down) by one level from the first counted sample on, by input level in volts
SHIFTS = {-0.3: 12, 0.0: 0, 0.3: -20}


def waveforms(level_v, samples):
    """Time and the nine vectors of agree.sp for the model's loop at a DC input."""
    u = np.full(samples, level_v / 0.6)
    run = modulator.simulate(modulator.Blocks(), u)
    found = run["codes"].copy()
    shift = SHIFTS[level_v]
    moved = slice(SETTLE, SETTLE + abs(shift))
    found[moved] += int(np.sign(shift))

    # VALID from tick 6.5 to 8.0, the code changing as VALID rises, y1 after tick 12
    time = np.arange(samples * 16 * POINTS_A_TICK) * TICK / POINTS_A_TICK
    tick = time / TICK
    sample = np.minimum((tick // 16).astype(int), samples - 1)
    phase = tick % 16
    shown = np.where(phase >= 6.5, found[sample], np.concatenate([[0], found])[sample])
    y1 = np.where(phase >= 12, np.append(run["y1"], 0.0)[sample + 1], run["y1"][sample])

    vectors = [VDDD * ((shown >> bit) & 1) for bit in (3, 2, 1, 0)]
    vectors.append(np.where((phase >= 6.5) & (phase < 8.0), VDDD, 0.0))
    vectors += [VCM + level_v / 2 + 0 * time, VCM - level_v / 2 + 0 * time]
    vectors += [VCM + 0.15 * y1, VCM - 0.15 * y1]
    return time, vectors


def main():
    deck = Path(sys.argv[-1]).read_text()
    level_v = float(re.search(r"^\.param input_v=(\S+)", deck, re.MULTILINE).group(1))
    # AGREE_FAKE names the fault and AGREE_FAKE_LEVEL the input level in volts that has it
    mode = os.environ.get("AGREE_FAKE", "good")
    if float(os.environ.get("AGREE_FAKE_LEVEL", "nan")) != level_v:
        mode = "good"

    if mode == "fail":
        print("simulation interrupted")
        sys.exit(1)
    if mode == "unfinished":
        return

    time, vectors = waveforms(level_v, SAMPLES - 30 if mode in ("short", "timestep") else SAMPLES)
    table = np.column_stack([column for vector in vectors for column in (time, vector)])
    np.savetxt("agree.dat", table, fmt="%.9e")
    if mode == "garbled":
        with open("agree.dat", "a") as data:
            data.write("1.6e-4 0.0 1.6e-4 n/a\n")

    Path("rusage.log").write_text("Total iterations = 2000\nAccepted timepoints = 500\n"
                                  "Total analysis time (seconds) = 1.5\n")
    if mode == "timestep":
        print("doAnalyses: TRAN:  Timestep too small; time = 1.3e-4")
    if mode == "error":
        print("Error: unknown parameter input_v")


if __name__ == "__main__":
    main()
