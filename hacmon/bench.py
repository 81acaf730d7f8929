"""Run-folder access for the benches' post-processing scripts."""

import math
import os
import sys
from pathlib import Path

from hacmon import codes
from hacmon.spicedata import DataError

TICK = 1 / 16.384e6
SAMPLE = 16 * TICK
FULL_SCALE_V = 0.6

# The units stop tracking at tick 7.5, one tick after VALID rises, and the loop converts the input there.
SAMPLING_DELAY = 1.0 * TICK


def sampled_codes(data, vddd, count):
    """Every code of a record, and the instants where the units stop tracking in its first `count` samples."""
    edges, found = codes.sample_codes(data, vddd, delay=0.75 * TICK)
    if len(edges) < count:
        raise DataError(f"{len(edges)} codes, need {count}")
    instants = edges[:count] + SAMPLING_DELAY
    if instants[-1] > data["time"][-1]:
        raise DataError("the record ends before the sampling instant after the window")
    return found, instants


def run_folder():
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def parameter(name):
    """A corner parameter that signoff passes as SIGNOFF_<NAME>."""
    key = f"SIGNOFF_{name.upper()}"
    if key not in os.environ:
        raise DataError(f"{key} is not set")
    return float(os.environ[key])


def report(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise DataError(f"{name} is not a number")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(measure):
    """Print the figures of `measure()`, or fail with the reason."""
    try:
        report(measure())
    except DataError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
