#!/usr/bin/env python3
"""Draws the quantizer core nsq into build/layout/nsq.gds."""

import math
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]

ACTIV, GATPOLY, PSD, NWELL, CONT = (1, 0), (5, 0), (14, 0), (31, 0), (6, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
MIM, VMIM = (36, 0), (129, 0)
PIN3, TEXT3 = (30, 2), (30, 25)
GRID = 0.005

# array grid
PITCH = 5.2  # Metal5 plates of 4.415 um with 0.785 um between
RING_GAP = 7.6  # room for a TopMetal1 spine 1.64 um from the plates on both sides
COLUMNS = 8
UNIT, CU, HALF_CU = 3.215, 2.70, 1.895  # the schematic's 3.213, 2.701 and 1.895 um on the 5 nm grid
LINE_PITCH = 0.6
GUARD_STEPS = 3  # a guarded exit column keeps 1.6 um of air to its VSSA guards
EXIT_MARGIN = 3.5  # the comparator's pairs fit between the left and right exits
DROP_BELOW = 1.6  # at 1.5 um the shield opening left a Metal4 sliver of 50 nm (M4.a)
SENSITIVE = ("TOPP", "TOPN", "RESP", "RESN", "intp", "intn")
GUARDED = (("RESP", "RESN", "intp", "intn") + tuple("xcmp_" + net for net in ("dl", "dr", "ol", "or", "olb", "orb"))
           + ("TOPP", "TOPN"))
TRACK_PITCH = 0.6
LOAD_Y = 3.0

cell = gdstk.Cell("nsq")


def snap(value):
    return round(value / GRID) * GRID


def box(layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def square(layer, x, y, width, height=None):
    """Rectangle of exact size with its corner on the grid, so odd sizes keep their enclosures."""
    height = width if height is None else height
    x0 = math.floor((x - width / 2) / GRID + 1e-6) * GRID
    y0 = math.floor((y - height / 2) / GRID + 1e-6) * GRID
    cell.add(gdstk.rectangle((x0, y0), (x0 + width, y0 + height), layer=layer[0], datatype=layer[1]))


# Landing pads meet the minimum metal area, and Metal2 pads stay as narrow as the columns.
PADS = {1: ((0.3, 0.3), (0.2, 0.4)), 2: ((0.2, 0.4), (0.4, 0.3)), 3: ((0.4, 0.4), (0.4, 0.4)),
        4: ((0.4, 0.4), (0.4, 0.4)), 5: ((0.62, 0.62), (1.64, 1.64))}


def via(level, x, y):
    """Via from metal level to level + 1 with both landing pads."""
    square(VIA[level], x, y, 0.42 if level == 5 else 0.19)
    for metal, pad in zip((level, level + 1), PADS[level]):
        square(METAL[metal], x, y, *pad)


def stack(x, y, low, high):
    for level in range(low, high):
        via(level, x, y)


# netlist of nsq, with the comparator flattened

def spice_lines(path):
    lines = []
    for raw in path.read_text().splitlines():
        text = raw.split(";")[0].strip()
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
        elif text and not text.startswith("*"):
            lines.append(text)
    return lines


def microns(value):
    return float(value.rstrip("u"))


def read_devices():
    comparator = {}
    body = []
    for line in spice_lines(ROOT / "cells/strongarm.sp"):
        words = line.split()
        if words[0] == ".subckt":
            comparator_ports = words[2:]
        elif words[0].startswith("x"):
            body.append(words)
    transistors, loads = [], []
    for line in spice_lines(ROOT / "cells/nsq.sp"):
        words = line.split()
        if words[0].startswith("x") and words[-1] == "strongarm":
            comparator = dict(zip(comparator_ports, words[1:-1]))
            prefix = words[0] + "_"
            for device in body:
                count = 2 if "cap_cmim" in device else 4
                nets = [comparator.get(net, prefix + net) for net in device[1:count + 1]]
                collect(transistors, loads, [prefix + device[0]] + nets + device[count + 1:])
        elif words[0].startswith("x") and words[5] in ("sg13_lv_nmos", "sg13_lv_pmos"):
            collect(transistors, loads, words)
    return transistors, loads


def collect(transistors, loads, words):
    sizes = dict(word.split("=") for word in words if "=" in word)
    if "cap_cmim" in words:
        loads.append((words[0], words[1], words[2], microns(sizes["w"])))
    else:
        drain, gate, source, _, model = words[1:6]
        transistors.append((words[0], model.endswith("pmos"), drain, gate, source,
                            microns(sizes["w"]), microns(sizes["l"])))


# capacitor array plan
# Each row names its top plate and the bottom plate of every column. CDAC rows use
# 3, 2, 1, 0 for the bits and h for the half unit.

def row(top, bottoms, side):
    if isinstance(bottoms, str) and len(bottoms) == COLUMNS:
        nets = [{"3": "bd3", "2": "bd2", "1": "bd1", "0": "bd0", "h": "bh"}[c] + side for c in bottoms]
        sizes = [HALF_CU if c == "h" else CU for c in bottoms]
    else:
        nets = [bottoms] * COLUMNS
        sizes = [UNIT] * COLUMNS
    if side == "n":
        nets, sizes = nets[::-1], sizes[::-1]
    return top, nets, sizes


# Each side's rows form one block, common-centroid within itself, so P and N meet at one row
# boundary a block. With alternate rows and paired channel tracks `signoff extract` gave 38.7 fF
# from TOPP to TOPN, and nsq_step at ss_cold a CDAC step 18% below the schematic's.
SUM_ROWS = ("bf1", "bf2", "32313h23", "bf3", "32303123", "bf2", "bf1")
PLAN = (
    [row("RESN", "VSSA", "n")] * 6 + [row("RESP", "VSSA", "p")] * 6
    + [row("TOPP", bottoms if bottoms[0].isdigit() else bottoms + "p", "p") for bottoms in SUM_ROWS]
    + [row("TOPN", bottoms if bottoms[0].isdigit() else bottoms + "n", "n") for bottoms in SUM_ROWS]
    + [row("intn", "VSSA", "n")] * 2 + [row("intp", "VSSA", "p")] * 2
)
LEFT_TOPS = ("RESP", "TOPP", "intp")


# unit capacitor

def vmim_count(size):
    return int((size - 0.72 + 0.84) / 1.26 + 1e-6)


def capacitor(x, y, size):
    """MIM unit centred at x, y, with the kit's TopVia1 pattern and a plate wide enough for TM1.a."""
    square(MIM, x, y, size)
    square(METAL[5], x, y, size + 1.2)
    count = vmim_count(size)
    span = count * 0.42 + (count - 1) * 0.84
    for i in range(count):
        for j in range(count):
            square(VMIM, x - span / 2 + 0.21 + 1.26 * i, y - span / 2 + 0.21 + 1.26 * j, 0.42)
    square(METAL[6], x, y, max(span + 0.84, 1.64))


# tracks and columns
# Every net has one Metal3 track in the channel, and every terminal reaches its track on a
# Metal2 column of its own x.

tracks = {}
columns = []


def column(net, x, y):
    columns.append((net, x, y))


def draw_channel(top, ports):
    """Tracks from the top down. CRES, CINT, the comparator's nodes and last the top plates go
    nearest the devices, in pairs between guards.

    Both nets of a pair get the same track span and the same column heights, so neither takes
    more wiring capacitance than its twin. A pair whose columns lie apart, one side's left of the
    other's, shares one track split in two, each half with a space more to the guards, and the
    shorter net's half reaches out until both carry the same length of wire.
    """
    span = {}
    for net in {net for net, _, _ in columns} | set(ports):
        xs = [x for name, x, _ in columns if name == net] or [-2.0, -1.0]
        span[net] = [min(xs), max(xs)]
    names = sorted(set(span) - set(GUARDED))
    pairs = [GUARDED[i:i + 2] for i in range(0, len(GUARDED), 2)]
    split = [(a, b) for a, b in pairs if span[a][1] < span[b][0]]
    order = list(names)
    for a, b in pairs:
        if (a, b) in split:
            order += ["guard", "space", "space", a, "space", "space"]
        else:
            order += ["guard", "space", a, "space", b, "space"]
    order.append("guard")
    low = min(x for _, x, _ in columns) - 1.0
    high = max(x for _, x, _ in columns) + 0.5
    y_of = {}
    guards = []
    for i, net in enumerate(order):
        y = top - TRACK_PITCH * i
        if net == "guard":
            guards.append(y)
            box(METAL[3], low - 0.15, y - 0.15, high + 0.15, y + 0.15)
        elif net != "space":
            y_of[net] = y
    reach = dict(y_of)
    for a, b in pairs:
        if (a, b) in split:
            y_of[b] = reach[b] = y_of[a]
            wire = {net: span[net][1] - span[net][0]
                    + sum(abs(y - y_of[net]) for name, _, y in columns if name == net) for net in (a, b)}
            if wire[a] < wire[b]:
                span[a][0] -= wire[b] - wire[a]
            else:
                span[b][1] += wire[a] - wire[b]
        else:
            span[a] = span[b] = [min(span[a][0], span[b][0]), max(span[a][1], span[b][1])]
            reach[b] = y_of[a]
    for net, y in y_of.items():
        box(METAL[3], span[net][0] - 0.15, y - 0.15, span[net][1] + 0.15, y + 0.15)
        tracks[net] = (span[net][0], span[net][1], y)
    for net, x, y in columns:
        upper = max(y, reach[net]) if y < y_of[net] else y
        box(METAL[2], x - 0.1, min(y, y_of[net]) - 0.1, x + 0.1, upper + 0.1)
        via(2, x, y_of[net])

    # guards tied to VSSA at the left end
    box(METAL[2], low - 0.1, guards[-1] - 0.1, low + 0.1, y_of["VSSA"] + 0.1)
    for y in guards + [y_of["VSSA"]]:
        via(2, low, y)
    box(METAL[3], low, y_of["VSSA"] - 0.15, tracks["VSSA"][0], y_of["VSSA"] + 0.15)
    return guards[-1]


# transistors in one row below the channel

def transistor(x, pmos, drain, gate, source, width, length):
    """Single-finger device with its source column at x; returns the next free x.

    A VSSA column follows the gate column, so no device's columns couple to the next device's.
    Without it, `signoff extract` gave dr 1.91 fF to or against 0.59 fF from dl to ol, and the
    latch decided 5 trials of nsq_step at tt the wrong way. The shield sits 1 um from the columns
    on either side: at 0.5 um ol and or carried 82 fF, and at ss_hot the latch missed the set and
    reset window on 2 trials of a few millivolts.
    """
    gate_x = x + 0.19 + length / 2
    drain_x = x + length + 0.38
    gate_column = drain_x + 1.0
    box(ACTIV, x - 0.15, 0, drain_x + 0.15, width)
    box(GATPOLY, gate_x - length / 2, -0.15, gate_x + length / 2, width + 0.18)
    pad = max(0.15, length / 2)
    box(GATPOLY, gate_x - pad, -0.45, gate_x + pad, -0.15)
    square(CONT, gate_x, -0.30, 0.16)
    box(METAL[1], gate_x - 0.15, -0.43, gate_column + 0.13, -0.17)
    via(1, gate_column, -0.30)
    column(gate, gate_column, -0.30)
    count = max(1, int((width - 0.14 + 0.18) / 0.34 + 1e-6))
    first = width / 2 - (count - 1) * 0.17
    for terminal_x, net in ((x, source), (drain_x, drain)):
        for i in range(count):
            square(CONT, terminal_x, first + 0.34 * i, 0.16)
        low, high = first - 0.13, first + 0.34 * (count - 1) + 0.13
        if high - low < 0.34:
            low, high = width / 2 - 0.17, width / 2 + 0.17
        box(METAL[1], terminal_x - 0.13, low, terminal_x + 0.13, high)
        via(1, terminal_x, width / 2)
        column(net, terminal_x, width / 2)
    column("VSSA", gate_column + 1.0, -0.3)
    return gate_column + 2.0


def bulk_strip(x0, x1, pmos, net):
    box(ACTIV, x0, -1.6, x1, -1.0)
    if not pmos:
        box(PSD, x0 - 0.1, -1.7, x1 + 0.1, -0.9)
    box(METAL[1], x0, -1.55, x1, -1.05)
    x = x0 + 0.3
    while x < x1 - 0.2:
        square(CONT, x, -1.3, 0.16)
        x += 0.5
    via(1, x0 + 0.3, -1.3)
    column(net, x0 + 0.3, -1.3)


# comparator pairs: interdigitated, with a dummy at each end
# Every 4x gate column has a tail column beside it, so CRES takes the same kick on both sides.
PAIR_ORDER = ["xb1", "xa4a", "xb4a", "xb4b", "xa4b", "xa4c", "xb4c", "xb4d", "xa4d", "xa4e", "xb4e", "xa1"]


def device_row(transistors, loads, reserved):
    """Places the switches of the P top plate and CINT left of the array's left exits and those of
    N right of its right exits, mirrored, with the comparator's pairs under the array between them,
    so that each top-plate and CINT net stays on its own side. The comparator's other NMOS end
    the next NMOS section and its PMOS begin the following one, so its nodes stay short.

    Sections alternate NMOS and PMOS, each with its own tap strip, and skip the x spans of the
    array's columns.
    """
    by_name = {device[0]: device for device in transistors}
    pairs = [by_name["xcmp_" + name] for name in PAIR_ORDER]
    dummy = ("dummy", False, "VSSA", "VSSA", "VSSA", 6.0, 1.0)
    latch = [d for d in transistors if d[0].startswith("xcmp_") and d not in pairs]
    near = [d for d in transistors if not d[0].startswith("xcmp_") and set(d[2:5]) & set(GUARDED)]
    rest = [d for d in transistors if not d[0].startswith("xcmp_") and d not in near]

    def switches(side, pmos):
        chosen = [d for d in near if d[0].endswith(side) and d[1] == pmos]
        return sorted(chosen, key=lambda d: ("rst", "nss", "nsm", "nsr").index(d[0][2:-1]))

    left = [(switches("p", False)[::-1], False), (switches("p", True)[::-1], True)]
    core = [d for d in latch if set(d[2:5]) & set(GUARDED)]
    logic = [d for d in latch if d not in core]
    sections = left + [([dummy] + pairs + [dummy], False),
                       (switches("n", True), True),
                       (switches("n", False) + [d for d in logic + core if not d[1]], False),
                       ([d for d in core if d[1]] + loads + [d for d in logic if d[1]], True),
                       ([d for d in rest if not d[1]], False),
                       ([d for d in rest if d[1]], True)]

    def clear(x, span):
        for low, high in sorted(reserved):
            if x + span > low - 0.5 and x < high + 0.5:
                x = high + 0.6
        return x

    # the P side ends before the left exits
    x = min(low for low, _ in reserved) - 0.6 - sum(3.0 + sum(d[6] + 3.38 for d in group) for group, _ in left)
    tallest = 0.0
    for group, is_pmos in sections:
        start = clear(x + 1.0, 0.6)
        x = start + 0.8
        for item in group:
            if len(item) == 4:
                x = draw_loads([item], clear(x, item[3] + 4.5), LOAD_Y)
                continue
            name, _, drain, gate, source, width, length = item
            x = transistor(clear(x, length + 3.38), is_pmos, drain, gate, source, width, length)
            tallest = max(tallest, width)
        bulk_strip(start, x, is_pmos, "VDDA" if is_pmos else "VSSA")
        if is_pmos:
            box(PSD, start + 0.4, -0.6, x - 0.2, tallest + 0.35)
            box(NWELL, start - 0.6, -2.0, x + 0.6, tallest + 0.8)
        x += 1.2
    return tallest


# the array

def draw_array(bottom, left):
    rows = len(PLAN)
    x_of = [left + RING_GAP + PITCH * c for c in range(COLUMNS)]
    y_of = [bottom + RING_GAP + PITCH * (rows - 1 - r) for r in range(rows)]
    left_spine = x_of[0] - 3.8
    right_spine = x_of[-1] + 3.8
    holes = []
    exits = []

    for r, (top, nets, sizes) in enumerate(PLAN):
        y = y_of[r]
        spine = left_spine if top in LEFT_TOPS else right_spine
        box(METAL[6], min(spine, x_of[0]), y - 0.82, max(spine, x_of[-1]), y + 0.82)
        signal = sorted({net for net in nets if net != "VSSA"})
        offset = {net: (i - (len(signal) - 1) / 2) * LINE_PITCH for i, net in enumerate(signal)}
        for c, (net, size) in enumerate(zip(nets, sizes)):
            capacitor(x_of[c], y, size)
            via_x = x_of[c] + size / 2 + 0.3
            if net == "VSSA":
                for dy in (-0.8, 0.0, 0.8):
                    via(4, via_x, y + dy)
            else:
                stack(via_x, y + offset[net], 3, 5)
                holes.append((via_x, y + offset[net]))
        for net in signal:
            xs = [x_of[c] + sizes[c] / 2 + 0.3 for c in range(COLUMNS) if nets[c] == net]
            line_y = y + offset[net]
            end = max(xs) if top in LEFT_TOPS else min(xs)
            exits.append((net, top in LEFT_TOPS, line_y, end))

    # spines and their drops to Metal3
    for top in sorted({top for top, _, _ in PLAN}):
        ys = [y_of[r] for r, (name, _, _) in enumerate(PLAN) if name == top]
        spine = left_spine if top in LEFT_TOPS else right_spine
        drop = min(ys) - DROP_BELOW
        box(METAL[6], spine - 0.82, drop - 0.82, spine + 0.82, max(ys) + 0.82)
        stack(spine, drop, 3, 6)
        holes.append((spine, drop))
        exits.append((top, top in LEFT_TOPS, drop, spine))

    # dummy ring, its top plates strapped together and tied to VSSA
    ring_x = [left] + x_of + [x_of[-1] + RING_GAP]
    ring_y = [bottom] + y_of[::-1] + [y_of[0] + RING_GAP]
    for x in ring_x:
        for y in (ring_y[0], ring_y[-1]):
            capacitor(x, y, UNIT)
            for dy in (-0.8, 0.0, 0.8):
                via(4, x + UNIT / 2 + 0.3, y + dy)
    for y in ring_y[1:-1]:
        for x in (ring_x[0], ring_x[-1]):
            capacitor(x, y, UNIT)
            for dy in (-0.8, 0.0, 0.8):
                via(4, x + UNIT / 2 + 0.3, y + dy)
    for x in (ring_x[0], ring_x[-1]):
        box(METAL[6], x - 0.82, ring_y[0], x + 0.82, ring_y[-1])
    for y in (ring_y[0], ring_y[-1]):
        box(METAL[6], ring_x[0], y - 0.82, ring_x[-1], y + 0.82)
    tie_x, tie_y = ring_x[0] - 3.2, ring_y[-1]
    box(METAL[6], tie_x, tie_y - 0.82, ring_x[0], tie_y + 0.82)
    via(5, tie_x + 0.3, tie_y)
    via(4, tie_x + 0.3, tie_y)

    # Metal4 shield under the array, open around each bottom-plate drop
    # The shield is cut into one band a row, because Metal4 wider than 30 um needs slits.
    x0, x1 = ring_x[0] - 4.0, ring_x[-1] + 3.0
    y0, y1 = ring_y[0] - 3.0, ring_y[-1] + 3.0
    bands = [gdstk.rectangle((snap(x0), snap(y - 2.3)), (snap(x1), snap(y + 2.3))) for y in ring_y]
    openings = [gdstk.rectangle((snap(x - 0.75), snap(y - 0.75)), (snap(x + 0.75), snap(y + 0.75))) for x, y in holes]
    for shape in gdstk.boolean(bands, openings, "not", layer=METAL[4][0], datatype=METAL[4][1]):
        cell.add(shape)
    for x in (x0, x1 - 2.0):
        box(METAL[4], x, ring_y[0], x + 2.0, ring_y[-1])
    stack(x0 + 0.5, ring_y[0], 2, 4)
    column("VSSA", x0 + 0.5, ring_y[0])
    return exits, (x0, y0, x1, y1)


def draw_exits(exits, area):
    """Metal3 lines out of the array on either side, then Metal2 columns down to the channel."""
    x0, _, x1, _ = area
    spans = []
    margin = 0.6 + EXIT_MARGIN
    for side, edge, step in ((True, x0 - margin, -LINE_PITCH), (False, x1 + margin, LINE_PITCH)):
        chosen = sorted((e for e in exits if e[1] == side), key=lambda e: -e[2])
        x = edge
        for net, _, y, end in chosen:
            if net in SENSITIVE:
                column("VSSA", x, y + 1.0)
                x += step * GUARD_STEPS
            box(METAL[3], min(x, end) - 0.15, y - 0.15, max(x, end) + 0.15, y + 0.15)
            via(2, x, y)
            column(net, x, y)
            x += step
            if net in SENSITIVE:
                column("VSSA", x, y + 1.0)
                x += step * GUARD_STEPS
        spans.append((min(edge, x), max(edge, x)))
    return spans


def draw_loads(loads, x, y):
    """Comparator MIM loads in the device row, each top plate dropped beside its unit."""
    for name, top, bottom, size in loads:
        x += size / 2 + 0.6
        capacitor(x, y, size)
        drop_x = x + size / 2 + 1.3
        box(METAL[6], x, y - 0.82, drop_x + 0.63, y + 0.82)
        stack(drop_x, y, 2, 6)
        column(top, drop_x, y)
        stack(x - size / 2 - 0.3, y, 2, 5)
        column(bottom, x - size / 2 - 0.3, y)
        x = drop_x + 2.5
    return x


def main(out):
    transistors, loads = read_devices()

    array_left = 12.0
    channel_top = 85.0
    array_bottom = channel_top + 9.0
    exits, area = draw_array(array_bottom, array_left)
    spans = draw_exits(exits, area)
    reserved = spans + [(area[0], area[0] + 1.0)]

    device_row_top = 8.0
    tallest = device_row(transistors, loads, reserved)
    if tallest + 1.0 > device_row_top:
        sys.exit(f"nsq: a {tallest} um device reaches the channel")
    ports = spice_lines(ROOT / "cells/nsq.sp")[0].split()[2:]
    channel_bottom = draw_channel(channel_top, ports)
    if channel_bottom < device_row_top:
        sys.exit(f"nsq: the channel reaches y = {channel_bottom:.1f}, into the device row")

    # ports and probed nets
    for net in ports + ["intp", "intn"]:
        low, _, y = tracks[net]
        layer = PIN3 if net in ports else TEXT3
        if net in ports:
            box(PIN3, low - 0.15, y - 0.15, low + 0.45, y + 0.15)
        cell.add(gdstk.Label(net, (low + 0.15, y), layer=layer[0], texttype=layer[1]))

    library = gdstk.Library("nsq", unit=1e-6, precision=1e-9)
    library.add(cell)
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)


if __name__ == "__main__":
    main(Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/layout/nsq.gds")
