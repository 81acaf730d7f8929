#!/usr/bin/env python3
"""Seconds of ngspice transient time per simulated sample, from a ctrl_cosim run log."""

import os
import re
import sys
from pathlib import Path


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


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        print("ctrl_cosim: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        text = (Path(run_dir) / "run.log").read_text()
        print(f"seconds_per_sample = {seconds_per_sample(text):.4g}")
    except (LogError, OSError) as error:
        print(f"ctrl_cosim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
