#!/usr/bin/env python3
"""Unit capacitance and unit spread of both DAC sides from the mm_dac record."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from hacmon.mismatch import MeasurementError, capacitances, spread  # noqa: E402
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


def main():
    record = read_wrdata(Path(os.environ.get("SIGNOFF_DIR", ".")) / "mm_dac.txt", VECTORS)
    for name, value in figures(record).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, DataError) as error:
        print(f"mm_dac: {error}", file=sys.stderr)
        sys.exit(1)
