"""Helpers of the post-script tests: a post run on a made-up run folder, and the overload deck's node names."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PORT_NAMES = {"ck": "xdut.smp", "ckb": "xdut.smpb", "pda": "xdut.pda", "pdab": "xdut.pdab", "vdda": "vdda",
              "vssa": "ground"}


def run_post(bench, folder, **parameters):
    """Run benches/BENCH.py on `folder` as signoff would; returns the process and its figures."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=str(ROOT))
    environment.update({f"SIGNOFF_{name.upper()}": str(value) for name, value in parameters.items()})
    result = subprocess.run([sys.executable, str(ROOT / "benches" / f"{bench}.py")], env=environment,
                            capture_output=True, text=True, cwd=ROOT)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return result, figures


def deck_name(node, side):
    """The vector name that the overload deck writes for a node of bootstrap side `side`."""
    if node == "in":
        return f"in{side}"
    if node.startswith("out"):
        return f"xdut.u{side}{node[3:]}"
    return PORT_NAMES.get(node, f"xdut.xboot{side}.{node}")
