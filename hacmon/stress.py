"""Terminal-pair voltages of the bootstrap devices, read against the cell netlist."""

import re
from pathlib import Path

import numpy as np

from hacmon.spicedata import DataError

PAIRS = ("gs", "gd", "ds")
BULK_PAIRS = ("gb", "db", "sb")
PAIR_NAMES = {"gs": "gate-source", "gd": "gate-drain", "ds": "drain-source", "gb": "gate-bulk",
              "db": "drain-bulk", "sb": "source-bulk"}
PORTS = {"xdut.smp": "ck", "xdut.smpb": "ckb", "xdut.pda": "pda", "xdut.pdab": "pdab", "vdda": "vdda",
         "ground": "vssa"}
MOSFET = re.compile(r"^(x\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sg13_lv_[np]mos\b", re.IGNORECASE)

# A row holds the drain, gate and source, then two extremes a pair; a row with the bulk adds its pairs.
ROW_FIELDS = {13: PAIRS, 20: PAIRS + BULK_PAIRS}


def cell_devices(path):
    """Every MOSFET of a cell netlist as {name: (drain, gate, source, bulk)}, lower case."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such cell")
    devices = {}
    for line in path.read_text().splitlines():
        match = MOSFET.match(line.strip())
        if match:
            name, drain, gate, source, bulk = (field.lower() for field in match.groups())
            devices[name] = (drain, gate, source, bulk)
    if not devices:
        raise DataError(f"{path}: no MOSFET found")
    return devices


def cell_node(vector, side):
    """The bootstrap cell's own name for a node that the deck wrote as a vector name."""
    vector = vector.lower()
    inner = f"xdut.xboot{side}."
    if vector.startswith(inner):
        return vector[len(inner):]
    if vector == f"in{side}":
        return "in"
    unit = re.fullmatch(rf"xdut\.u{side}(\d+)", vector)
    if unit:
        return f"out{unit.group(1)}"
    if vector in PORTS:
        return PORTS[vector]
    raise DataError(f"node {vector} is not a bootstrap node of side {side}")


def read_stress(path):
    """The deck's extremes, by (window, side, device) under "stress" and by (window, node) under "input"."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise DataError(f"{path}: no stress table")
    stress, inputs = {}, {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        try:
            if fields and fields[0] == "stress" and len(fields) in ROW_FIELDS:
                pairs = ROW_FIELDS[len(fields)]
                count = 3 if pairs == PAIRS else 4
                window, side, device = fields[1:4]
                nodes = tuple(cell_node(node, side) for node in fields[4:4 + count])
                values = [float(value) for value in fields[4 + count:]]
                row = {"nodes": nodes}
                for index, pair in enumerate(pairs):
                    row[pair] = values[2 * index:2 * index + 2]
                stress[(window, side, device.lower())] = row
            elif fields and fields[0] == "input" and len(fields) == 5:
                inputs[(fields[1], fields[2])] = (float(fields[3]), float(fields[4]))
            else:
                raise ValueError("unknown line")
        except ValueError as error:
            raise DataError(f"{path}:{number}: {error}") from None
    values = [v for row in stress.values() for pair in PAIRS + BULK_PAIRS for v in row.get(pair, ())]
    values += [v for pair in inputs.values() for v in pair]
    if not np.all(np.isfinite(values)):
        raise DataError(f"{path}: a value is not a number")
    if not stress:
        raise DataError(f"{path}: no device in the stress table")
    return {"stress": stress, "input": inputs}


def check_table(stress, devices, windows, sides=("p", "n"), bulk=False):
    """Fail unless every window and side holds exactly the cell's devices on the cell's own nodes.

    A row without its bulk is compared on drain, gate and source, and fails when `bulk` is asked.
    """
    for window in windows:
        for side in sides:
            found = {device: row for (w, s, device), row in stress.items() if w == window and s == side}
            missing = sorted(set(devices) - set(found))
            extra = sorted(set(found) - set(devices))
            if missing or extra:
                raise DataError(f"window {window} side {side}: missing {missing}, not in the cell {extra}")
            for device, nodes in devices.items():
                listed = found[device]["nodes"]
                if bulk and len(listed) < 4:
                    raise DataError(f"{device}: window {window} side {side} has no bulk pairs")
                if listed != nodes[:len(listed)]:
                    raise DataError(f"{device}: deck has {listed}, cell has {nodes[:len(listed)]}")


def input_range(table, window, node):
    """Lowest and highest value of a node that the deck lists under "input" in a window."""
    if (window, node) not in table["input"]:
        raise DataError(f"no input line for {node} in window {window}")
    return table["input"][(window, node)]


def worst_stress(stress, window):
    """Largest magnitude across any terminal pair in a window, with its side, device and pair."""
    worst = None
    for (w, side, device), row in stress.items():
        if w != window:
            continue
        for pair in PAIRS + BULK_PAIRS:
            if pair not in row:
                continue
            magnitude = max(abs(value) for value in row[pair])
            if worst is None or magnitude > worst[0]:
                worst = (magnitude, side, device, pair)
    if worst is None:
        raise DataError(f"no stress in window {window}")
    return worst
