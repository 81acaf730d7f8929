#!/usr/bin/env python3
"""Build and run the control logic testbench in Icarus and print its failure counts."""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "tb_hacmon_ctrl.sv", ROOT / "rtl" / "hacmon_ctrl.sv"]
BUILD = ROOT / "build" / "logic"
COUNTS = ("failures", "unknown_outputs")


class BenchError(RuntimeError):
    pass


def parse_counts(text):
    counts = {}
    for name in COUNTS:
        found = re.findall(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"expected one '{name} = N' line, found {len(found)}")
        if not found[0].isdigit():
            raise BenchError(f"'{name} = {found[0]}' is not a count")
        counts[name] = int(found[0])
    return counts


def run_bench(sources=SOURCES, build=BUILD):
    build.mkdir(parents=True, exist_ok=True)
    image = build / "tb_hacmon_ctrl.vvp"

    compile_run = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(s) for s in sources],
                                 capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise BenchError("iverilog failed:\n" + compile_run.stderr)

    sim = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=build)
    (build / "tb_hacmon_ctrl.log").write_text(sim.stdout + sim.stderr)
    if sim.returncode != 0:
        raise BenchError(f"vvp exited with {sim.returncode}:\n" + sim.stdout[-2000:] + sim.stderr)
    return parse_counts(sim.stdout)


def main():
    try:
        counts = run_bench()
    except (BenchError, OSError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    for name in COUNTS:
        print(f"{name} = {counts[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
