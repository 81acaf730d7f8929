"""Seconds of one ngspice thread per modulator sample, from a run folder's file times."""

from pathlib import Path

from hacmon.spicedata import DataError

SAMPLE = 16 / 16.384e6


def seconds_per_sample(folder, simulated_seconds):
    """Wall seconds from the deck being written to the log's last line, operating point included,
    over the samples simulated."""
    deck, log = Path(folder) / "run.sp", Path(folder) / "run.log"
    for path in (deck, log):
        if not path.is_file():
            raise DataError(f"{path} not found")
    elapsed = log.stat().st_mtime - deck.stat().st_mtime
    if elapsed <= 0:
        raise DataError("the log is older than the deck")
    if "Simulation executed" not in log.read_text():
        raise DataError(f"{log} shows no finished simulation")
    return elapsed / (simulated_seconds / SAMPLE)
