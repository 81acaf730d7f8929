"""Seconds of one ngspice thread per modulator sample, from the time stamps a deck prints."""

import re

from hacmon.spicedata import DataError

SAMPLE = 16 / 16.384e6


def stamp(text, word):
    match = re.search(rf"^transient {word} at ([0-9]+(?:\.[0-9]+)?)\s*$", text, re.M)
    if match is None:
        raise DataError(f"no 'transient {word}' time stamp in the log")
    return float(match.group(1))


def seconds_per_sample(text, simulated_seconds):
    """Wall seconds of the transient, operating point included, over the samples it simulated."""
    elapsed = stamp(text, "ended") - stamp(text, "started")
    if elapsed <= 0:
        raise DataError("the transient ended before it started")
    return elapsed / (simulated_seconds / SAMPLE)
