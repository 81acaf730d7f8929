#!/usr/bin/env python3
"""Quantizer gain, sharing and residue figures from the nsq_step record."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from hacmon import bench  # noqa: E402
from hacmon.quantizer_meas import conversions, figures  # noqa: E402
from hacmon.spicedata import read_wrdata  # noqa: E402

VECTORS = ["ffs", "cmpck", "nss", "nsm", "bit3", "bit2", "bit1", "bit0", "half", "cmp", "topp", "topn",
           "intp", "intn", "resp", "resn", "y1p", "y1n", "y2p", "y2n", "up", "un", "vrefp", "vrefn"]


def measure():
    record = read_wrdata(bench.run_folder() / "nsq_step.txt", VECTORS)
    return figures(conversions(record))


if __name__ == "__main__":
    bench.main(measure)
