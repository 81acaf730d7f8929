#!/usr/bin/env python3
"""Quantizer gain, sharing and residue figures from the nsq_step record."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from hacmon.quantizer_meas import MeasurementError, conversions, figures, print_figures  # noqa: E402
from hacmon.spicedata import DataError, read_wrdata  # noqa: E402

VECTORS = ["ffs", "cmpck", "nss", "nsm", "bit3", "bit2", "bit1", "bit0", "half", "cmp", "topp", "topn",
           "intp", "intn", "resp", "resn", "y1p", "y1n", "y2p", "y2n", "up", "un", "vrefp", "vrefn"]


def main():
    record = read_wrdata(Path(os.environ.get("SIGNOFF_DIR", ".")) / "nsq_step.txt", VECTORS)
    print_figures(figures(conversions(record)))


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, DataError) as error:
        print(f"nsq_step: {error}", file=sys.stderr)
        sys.exit(1)
