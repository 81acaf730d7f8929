#!/usr/bin/env python3
"""Seconds of one ngspice thread per simulated modulator sample, from a run log."""

import sys
from pathlib import Path

from hacmon.spicedata import DataError
from hacmon.speed import SAMPLE, seconds_per_sample


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: seconds_per_sample.py RUN_LOG SIMULATED_SECONDS")
    log = Path(sys.argv[1])
    if not log.is_file():
        sys.exit(f"seconds_per_sample: {log} not found")
    simulated = float(sys.argv[2])
    try:
        figure = seconds_per_sample(log.read_text(), simulated)
    except DataError as error:
        sys.exit(f"seconds_per_sample: {error}")
    print(f"seconds_per_sample = {figure:.3g} ({simulated / SAMPLE:.0f} samples with the operating point, one thread)")


if __name__ == "__main__":
    main()
