#!/usr/bin/env python3
"""Seconds of one ngspice thread per simulated modulator sample, from a run log."""

import re
import sys
from pathlib import Path

SAMPLE = 16 / 16.384e6


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: seconds_per_sample.py RUN_LOG SIMULATED_SECONDS")
    log = Path(sys.argv[1])
    if not log.is_file():
        sys.exit(f"seconds_per_sample: {log} not found")
    match = re.search(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", log.read_text())
    if match is None:
        sys.exit(f"seconds_per_sample: no analysis time in {log}")
    samples = float(sys.argv[2]) / SAMPLE
    print(f"seconds_per_sample = {float(match.group(1)) / samples:.3g} ({samples:.0f} samples, one thread)")


if __name__ == "__main__":
    main()
