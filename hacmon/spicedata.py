"""Readers for ngspice wrdata files."""

from pathlib import Path

import numpy as np


class DataError(ValueError):
    pass


def read_table(path):
    """The numbers of a whitespace-separated data file, one row a line."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such data file")
    if path.stat().st_size == 0:
        raise DataError(f"{path}: empty data file")
    try:
        return np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise DataError(f"{path}: unreadable data ({error})") from None


def read_wrdata(path, names):
    """Return {"time": t, name: values} from a wrdata file written with the vectors in `names` order.

    wrdata writes a scale column before every vector, so a file of n vectors has 2n columns.
    """
    path = Path(path)
    table = read_table(path)

    if table.shape[0] < 2:
        raise DataError(f"{path}: fewer than two rows")
    if table.shape[1] != 2 * len(names):
        raise DataError(f"{path}: {table.shape[1]} columns, expected {2 * len(names)} for {len(names)} vectors")
    if not np.all(np.isfinite(table)):
        raise DataError(f"{path}: non-finite values")

    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise DataError(f"{path}: time is not increasing")
    data = {"time": time}
    for index, name in enumerate(names):
        data[name] = table[:, 2 * index + 1]
    return data
