#!/usr/bin/env python3
"""Ratios of the summing capacitors to the CDAC from the mm_nsq record."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from hacmon.mismatch import MeasurementError, capacitances  # noqa: E402
from hacmon import bench  # noqa: E402
from hacmon.spicedata import DataError, read_wrdata  # noqa: E402

SIDES = ("p", "n")
SUMS = ("y1", "y2", "u")
BITS = ("bd3", "bd2", "bd1", "bd0")
VECTORS = ["ivcm"] + [name + side for side in SIDES for name in SUMS + BITS]

# The bottom plates step 60 ns apart, and the top plates settle through their reset switches in a few ns.
LEAD = 5e-9
SPAN = 45e-9


def figures(record):
    steps = {name: record[name] for name in VECTORS[1:]}
    values = capacitances(record["time"], record["ivcm"], steps, LEAD, SPAN)
    cdac = {side: sum(values[bit + side] for bit in BITS) for side in SIDES}
    result = {}
    for number, name in enumerate(SUMS, start=1):
        ratios = [values[name + side] / cdac[side] for side in SIDES]
        result[f"cf{number}_cdac"] = sum(ratios) / len(ratios)
    result["cdac_ff"] = 1e15 * sum(cdac.values()) / len(SIDES)
    return result


def measure():
    record = read_wrdata(bench.run_folder() / "mm_nsq.txt", VECTORS)
    try:
        return figures(record)
    except MeasurementError as error:
        raise DataError(str(error)) from None


if __name__ == "__main__":
    bench.main(measure)
