#!/usr/bin/env python3
"""Unit capacitance and unit spread of both DAC sides from the mm_dac record."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from hacmon.mismatch import MeasurementError, capacitances, spread  # noqa: E402
from hacmon import bench  # noqa: E402
from hacmon.spicedata import DataError, read_wrdata  # noqa: E402

UNITS = 15
SIDES = ("p", "n")
VECTORS = ["itopp", "itopn"] + [f"u{side}{k}" for side in SIDES for k in range(1, UNITS + 1)]

# The units step 40 ns apart and settle within a few ns.
LEAD = 5e-9
SPAN = 30e-9


def figures(record):
    sides = []
    for side in SIDES:
        steps = {f"u{side}{k}": record[f"u{side}{k}"] for k in range(1, UNITS + 1)}
        sides.append(list(capacitances(record["time"], record[f"itop{side}"], steps, LEAD, SPAN).values()))
    units = [value for side in sides for value in side]
    return {
        "unit_ff": 1e15 * sum(units) / len(units),
        "unit_sigma_pct": 100 * spread(sides),
    }


def measure():
    record = read_wrdata(bench.run_folder() / "mm_dac.txt", VECTORS)
    try:
        return figures(record)
    except MeasurementError as error:
        raise DataError(str(error)) from None


if __name__ == "__main__":
    bench.main(measure)
