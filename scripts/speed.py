#!/usr/bin/env python3
"""Seconds, accepted time points, Newton iterations and PSP evaluations per modulator sample, and PSP instances."""

import sys

from hacmon.spicedata import DataError
from hacmon.speed import SAMPLE, run_folder_figures


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: speed.py RUN_FOLDER SIMULATED_SECONDS")
    simulated = float(sys.argv[2])
    try:
        figures = run_folder_figures(sys.argv[1], simulated)
    except DataError as error:
        sys.exit(f"speed: {error}")
    print(f"samples = {simulated / SAMPLE:.1f} (power-down start included, one ngspice thread)")
    print(f"seconds_per_sample = {figures['seconds']:.3g}")
    print(f"points_per_sample = {figures['points']:.0f}")
    print(f"iterations_per_sample = {figures['iterations']:.0f}")
    print(f"psp_instances = {figures['psp_instances']}")
    print(f"psp_evaluations_per_sample = {figures['psp_evaluations']:.4g}")


if __name__ == "__main__":
    main()
