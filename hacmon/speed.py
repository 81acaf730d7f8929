"""Cost of a whole-modulator run: ngspice's own statistics per simulated sample, its PSP instances and evaluations."""

import re
from pathlib import Path

from hacmon.bench import SAMPLE
from hacmon.spicedata import DataError

KIT_MOSFETS = ("sg13_lv_nmos", "sg13_lv_pmos")

# The totals include the operating point. ngspice counts the transient iterations and seconds twice when
# a transient aborts, so those lines are not used.
STATISTICS = {
    "points": r"^\s*Accepted timepoints\s*=\s*(\S+)",
    "iterations": r"^\s*Total iterations\s*=\s*(\S+)",
    "seconds": r"^\s*Total analysis time \(seconds\)\s*=\s*(\S+)",
}


def run_statistics(text, log=""):
    """Accepted time points, Newton iterations and analysis seconds from `rusage all`.

    ngspice writes the statistics of a transient that stopped as well, so its log is read for the stop.
    """
    if re.search(r"timestep too small", text + log, re.IGNORECASE):
        raise DataError("the transient stopped on 'timestep too small'")
    found = {}
    for name, pattern in STATISTICS.items():
        match = re.search(pattern, text, re.MULTILINE)
        if match is None:
            raise DataError(f"no '{name}' line in the statistics")
        try:
            found[name] = float(match.group(1))
        except ValueError:
            raise DataError(f"unreadable {name}: {match.group(1)}") from None
        if found[name] <= 0:
            raise DataError(f"{name} is {found[name]}")
    return found


def per_sample(statistics, simulated_seconds):
    """Each statistic divided by the number of modulator samples simulated."""
    if simulated_seconds <= 0:
        raise DataError("no simulated time")
    samples = simulated_seconds / SAMPLE
    return {name: value / samples for name, value in statistics.items()}


def logical_lines(text):
    """Lines with continuations joined and comments removed, in lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return [line.lower() for line in lines]


def instance_count(texts, leaves=KIT_MOSFETS):
    """Instances of the `leaves` subcircuits that the top level of the deck reaches, through every call."""
    definitions = {}
    top = []
    current = None
    for line in logical_lines("\n".join(texts)):
        words = line.split()
        if words[0] == ".subckt":
            current = words[1]
            definitions[current] = []
        elif words[0] == ".ends":
            current = None
        elif words[0].startswith("x"):
            called = [word for word in words[1:] if "=" not in word][-1]
            (definitions[current] if current else top).append(called)

    memo = {}

    def count(name, depth=0):
        if name in leaves:
            return 1
        if name not in definitions:
            return 0
        if depth > 50:
            raise DataError(f"subcircuit {name} calls itself")
        if name not in memo:
            memo[name] = sum(count(called, depth + 1) for called in definitions[name])
        return memo[name]

    total = sum(count(name) for name in top)
    if total == 0:
        raise DataError("the deck reaches no kit MOSFET")
    return total


def run_folder_figures(folder, simulated_seconds, statistics_file="rusage.log"):
    """Per-sample statistics, the PSP instance count and PSP evaluations a sample of one run folder."""
    folder = Path(folder)
    paths = [folder / statistics_file, folder / "run.sp", folder / "run.log"]
    for path in paths:
        if not path.is_file():
            raise DataError(f"{path} not found")
    figures = per_sample(run_statistics(paths[0].read_text(), paths[2].read_text()), simulated_seconds)
    netlists = [paths[1].read_text()]
    if (folder / "cells.spice").is_file():
        netlists.append((folder / "cells.spice").read_text())
    figures["psp_instances"] = instance_count(netlists)

    # Seconds move by 40% between machines for the same run, so the budget is kept in evaluations.
    figures["psp_evaluations"] = figures["iterations"] * figures["psp_instances"]
    return figures
