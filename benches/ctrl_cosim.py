#!/usr/bin/env python3
"""Figures of a ctrl_cosim run from its log and the digital record of its bridges."""

import os
import re
import sys
from pathlib import Path

UNITS = 15
PHASES = ["ovl", "valid", "code3", "code2", "code1", "code0", "irst", "cf2", "cf1", "half", "nsr",
          "nsm", "nss", "cmpck", "toprst", "ffh", "ffs", "int", "smpt", "smp", "bit3", "bit2", "bit1", "bit0"]
SELECTS = ["a", "ab", "b", "bb"]

# every adc_bridge output and every dac_bridge input of ctrl
BRIDGE_NODES = (["xctrl.d_pd", "xctrl.d_cmp", "xctrl.d_clk"]
                + [f"xctrl.d_{name}" for name in PHASES]
                + [f"xctrl.d_{name}{unit}" for name in SELECTS for unit in range(1, UNITS + 1)])
CLOCK = "xctrl.d_clk"
VALID = "xctrl.d_valid"


class LogError(RuntimeError):
    pass


def read_single(text, pattern, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise LogError(f"expected one {what} line, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise LogError(f"{what} '{found[0]}' is not a number") from None
    if not value > 0:
        raise LogError(f"{what} {found[0]} is not positive")
    return value


def seconds_per_sample(text):
    transient_seconds = read_single(text, r"^Transient analysis time = (\S+)\s*$", "transient time")
    samples = read_single(text, r"^cosim_samples = (\S+)\s*$", "cosim_samples")
    return transient_seconds / samples


def read_vcd(text):
    """Return {name: [(time, value), ...]} for the one-bit wires of an ngspice eprvcd file."""
    names = {}
    changes = {}
    header, marker, body = text.partition("$enddefinitions")
    if not marker:
        raise LogError("VCD has no $enddefinitions")

    for match in re.finditer(r"\$var\s+\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+\$end", header):
        width, code, name = match.groups()
        if width != "1":
            raise LogError(f"VCD wire {name} is {width} bits wide")
        names[code] = name
        changes[name] = []
    if not names:
        raise LogError("VCD defines no wires")

    time = 0
    for line in body.split("\n")[1:]:
        line = line.strip()
        if not line or line.startswith("$"):
            continue
        if line.startswith("#"):
            try:
                now = int(line[1:])
            except ValueError:
                raise LogError(f"VCD time '{line}' is not a number") from None
            if now < time:
                raise LogError(f"VCD time goes back from {time} to {now}")
            time = now
            continue
        value, code = line[0].lower(), line[1:]
        if value not in "01xz" or code not in names:
            raise LogError(f"VCD line '{line}' is not a known wire's value")
        changes[names[code]].append((time, value))
    return changes


def unknown_values(signals):
    return sum(value in "xz" for changes in signals.values() for _, value in changes)


def rises(changes):
    """Times at which a wire reaches 1 from 0, through X or not."""
    times = []
    defined = None
    for time, value in changes:
        if value == "1" and defined == "0":
            times.append(time)
        if value in "01":
            defined = value
    return times


def clock_rises_between_valid(signals):
    """CLK16 cycles from each VALID rise to the next, one rise for each real clock edge."""
    valid_rises = rises(signals[VALID])
    if len(valid_rises) < 2:
        raise LogError(f"{len(valid_rises)} VALID rises, so no sample to count")
    clock_rises = rises(signals[CLOCK])
    return [sum(start < time < stop for time in clock_rises)
            for start, stop in zip(valid_rises, valid_rises[1:])]


def bridge_figures(signals):
    missing = [name for name in BRIDGE_NODES if not signals.get(name)]
    if missing:
        raise LogError(f"{len(missing)} bridge nodes missing from the VCD, first {missing[0]}")
    ticks = clock_rises_between_valid(signals)
    return {
        "unknown_values": unknown_values({name: signals[name] for name in BRIDGE_NODES}),
        "valid_intervals": len(ticks),
        "valid_ticks_min": min(ticks),
        "valid_ticks_max": max(ticks),
    }


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        print("ctrl_cosim: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        text = (Path(run_dir) / "run.log").read_text()
        figures = bridge_figures(read_vcd((Path(run_dir) / "ctrl_cosim.vcd").read_text()))
        figures["seconds_per_sample"] = seconds_per_sample(text)
    except (LogError, OSError) as error:
        print(f"ctrl_cosim: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
