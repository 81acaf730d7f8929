"""Run-folder access for the benches' post-processing scripts."""

import math
import os
import sys
from pathlib import Path

from hacmon.spicedata import DataError

TICK = 1 / 16.384e6
SAMPLE = 16 * TICK
FULL_SCALE_V = 0.6

# The units stop tracking at tick 7.5, one tick after VALID rises, and the loop converts the input there.
SAMPLING_DELAY = 1.0 * TICK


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
