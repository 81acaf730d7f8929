#!/usr/bin/env python3
"""Seconds of one ngspice thread per simulated modulator sample, from a run folder."""

import sys

from hacmon.spicedata import DataError
from hacmon.speed import SAMPLE, seconds_per_sample


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: seconds_per_sample.py RUN_FOLDER SIMULATED_SECONDS")
    simulated = float(sys.argv[2])
    try:
        figure = seconds_per_sample(sys.argv[1], simulated)
    except DataError as error:
        sys.exit(f"seconds_per_sample: {error}")
    print(f"seconds_per_sample = {figure:.3g} ({simulated / SAMPLE:.0f} samples with the operating point, one thread)")


if __name__ == "__main__":
    main()
