"""Decisions of the comparator on floating inputs, from the cmp_float record."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from hacmon import bench, comparator  # noqa: E402
from hacmon.spicedata import DataError, read_wrdata  # noqa: E402

VECTORS = ["clock", "outp", "outn", "input", "setb", "resetb"]


def measure():
    record = read_wrdata(bench.run_folder() / "cmp_float.txt", VECTORS)
    try:
        return comparator.figures(record, bench.parameter("vddd") / 2, bench.TICK / 2)
    except comparator.MeasurementError as error:
        raise DataError(str(error)) from None


if __name__ == "__main__":
    bench.main(measure)
