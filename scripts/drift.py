#!/usr/bin/env python3
"""Coefficient drift of the ideal loop: each coefficient 20% off alone, at -1 dBFS over tones in the band."""

import argparse
import csv
import dataclasses
import math
import sys
from multiprocessing import Pool
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from hacmon import model, spectrum  # noqa: E402
from hacmon.codes import level  # noqa: E402
from hacmon.spicedata import DataError  # noqa: E402
from overload_run import DRIFT, longest_end_run, measured_loop  # noqa: E402

LEVEL_DBFS = -1.0
TONES_HZ = (500, 1000, 2000, 3000, 4000, 5000, 6300)
PHASES = (0.0, 1.3)
CLIPS_FS = (2.0, 0.8)
FACTORS = (0.8, 1.2)

# Design review R4 gives at least 107 dB for every single 20% drift over 0.5 to 6.3 kHz, read from the
# codes in the 8 kHz band with no decimator (sndr_band_db here). Through the sinc3 decimator (sndr_db, as the
# specification's SNDR rows read it) a 6.3 kHz tone loses 7 dB of signal to the droop, so that column
# is printed but not judged.
BOUND_DB = 107.0

FIELDS = ("clip_fs", "base", "coefficient", "factor", "tone_hz", "phase", "sndr_db", "sndr_band_db", "hd2_dbc",
          "hd3_dbc", "signal_dbfs", "y1_peak_fs", "y2_peak_fs", "y1_start_peak_fs", "y2_start_peak_fs", "resets",
          "longest_end_run")
MEASURED = ("sndr_db", "sndr_band_db", "hd2_dbc", "hd3_dbc", "signal_dbfs")


@dataclasses.dataclass(frozen=True)
class Case:
    clip_fs: float
    base: str
    coefficient: str
    factor: float


def bases():
    """The loop as planned and as nsq_loop measured it, both with the overload detector as built."""
    built = model.Loop()
    return {"plan": built, "measured": dataclasses.replace(measured_loop(), overload_run=built.overload_run)}


def cases(clips=CLIPS_FS, names=DRIFT, base_names=("plan", "measured")):
    found = []
    for clip in clips:
        for base in base_names:
            found.append(Case(clip, base, "none", 1.0))
            for name in names:
                for factor in FACTORS:
                    found.append(Case(clip, base, name, factor))
    return found


def case_loop(case):
    loop = bases()[case.base]
    loop = dataclasses.replace(loop, swing=case.clip_fs, swing_y2=None)
    if case.coefficient != "none":
        loop = dataclasses.replace(loop, **{case.coefficient: getattr(loop, case.coefficient) * case.factor})
    return loop


def run_case(case, tones_hz=TONES_HZ, phases=PHASES, words=spectrum.WORDS):
    """One row per tone and phase: SNDR, harmonics, level, integrator peaks and detector resets.

    The peaks are taken over the analysed words' samples, and the start peaks over the whole record,
    whose first samples carry the step from integrators at zero onto an input already at its level.
    """
    tones = [spectrum.coherent_frequency(tone, words) for tone in tones_hz]
    plan = [(frequency, cycles, phase) for frequency, cycles in tones for phase in phases]
    u = np.array([spectrum.tone(cycles, 10 ** (LEVEL_DBFS / 20), words, phase=phase) for _, cycles, phase in plan])
    found = model.states(case_loop(case), u)
    longest = longest_end_run(found["codes"])
    steady = -words * spectrum.FACTOR

    rows = []
    for index, (frequency, cycles, phase) in enumerate(plan):
        codes = found["codes"][index]
        y1, y2 = np.abs(found["y1"][index]), np.abs(found["y2"][index])
        row = dict(clip_fs=case.clip_fs, base=case.base, coefficient=case.coefficient, factor=case.factor,
                   tone_hz=frequency, phase=phase,
                   y1_peak_fs=float(np.max(y1[steady:])), y2_peak_fs=float(np.max(y2[steady:])),
                   y1_start_peak_fs=float(np.max(y1)), y2_start_peak_fs=float(np.max(y2)),
                   resets=int(np.count_nonzero(codes == model.RESET)), longest_end_run=int(longest[index]))
        try:
            decimated = spectrum.analyse_codes(codes, cycles, words)
            band = spectrum.analyse(level(spectrum.check_codes(codes)[steady:]), cycles, word_rate=spectrum.RATE)
            row.update(sndr_db=decimated.sndr_db, sndr_band_db=band.sndr_db, hd2_dbc=decimated.hd2_dbc,
                       hd3_dbc=decimated.hd3_dbc, signal_dbfs=decimated.signal_dbfs)
        except DataError:
            # a reset leaves a code the decimator refuses, and the row counts as unstable
            row.update({name: math.nan for name in MEASURED})
        rows.append(row)
    return rows


def failures(rows, bound=BOUND_DB):
    """Rows with a detector reset, an SNDR that is not a number, or a band SNDR under `bound`."""
    return [row for row in rows
            if row["resets"] > 0 or not (math.isfinite(row["sndr_db"]) and math.isfinite(row["sndr_band_db"]))
            or row["sndr_band_db"] < bound]


def lowest(rows, name):
    """The row with the lowest `name`; a row where it is not a number is lower than any."""
    if not rows:
        raise DataError("no drift case ran")
    unread = [row for row in rows if not math.isfinite(row[name])]
    return unread[0] if unread else min(rows, key=lambda row: row[name])


def highest(rows, name):
    if not rows:
        raise DataError("no drift case ran")
    for row in rows:
        if not math.isfinite(row[name]):
            raise DataError(f"{name} is not a number ({label(row)})")
    return max(rows, key=lambda row: row[name])


def label(row):
    drift = "" if row["coefficient"] == "none" else f" {row['coefficient']} x{row['factor']}"
    return f"{row['base']}{drift}, {row['tone_hz']:.0f} Hz, clip {row['clip_fs']} FS"


def sweep(case_list, processes=2, **options):
    with Pool(processes) as pool:
        results = pool.starmap(run_case, [(case, *_arguments(options)) for case in case_list])
    return [row for rows in results for row in rows]


def _arguments(options):
    return (tuple(options.get("tones_hz", TONES_HZ)), tuple(options.get("phases", PHASES)),
            options.get("words", spectrum.WORDS))


def write_csv(rows, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=FIELDS)
        writer.writeheader()
        writer.writerows(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/drift/drift.csv")
    parser.add_argument("--processes", type=int, default=2)
    parser.add_argument("--words", type=int, default=spectrum.WORDS)
    args = parser.parse_args(argv)

    rows = sweep(cases(), processes=min(args.processes, 2), words=args.words)
    write_csv(rows, args.out)
    print(f"{len(rows)} cases written to {args.out}")

    for clip in CLIPS_FS:
        clipped = [row for row in rows if row["clip_fs"] == clip]
        print(f"integrators clipped at {clip} FS")
        for name, unit in (("sndr_db", "dB"), ("sndr_band_db", "dB")):
            row = lowest(clipped, name)
            print(f"  lowest {name}: {row[name]:.1f} {unit} ({label(row)})")
        for name in ("y1_peak_fs", "y2_peak_fs", "y1_start_peak_fs", "y2_start_peak_fs", "longest_end_run"):
            row = highest(clipped, name)
            print(f"  highest {name}: {row[name]:.3g} ({label(row)})")

    failed = failures(rows)
    for row in failed:
        print(f"failed: {label(row)}, band SNDR {row['sndr_band_db']:.1f} dB, {row['resets']} resets")
    if failed:
        print(f"{len(failed)} of {len(rows)} cases are unstable or under {BOUND_DB} dB in the band")
        return 1
    print(f"every case is stable and at or above {BOUND_DB} dB in the band")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except DataError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
