#!/usr/bin/env python3
"""SNDR of the behavioural model with every block parameter simulated at this corner or mismatch sample."""

import dataclasses
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(BENCHES))
from hacmon import bench, blocks, modulator, quantizer_meas  # noqa: E402
from hacmon.mismatch import MeasurementError, capacitances  # noqa: E402
from hacmon.spicedata import DataError, read_table, read_wrdata  # noqa: E402
import mm_dac  # noqa: E402
import nsq_loop  # noqa: E402
from wake_codes import STANDARD_CELLS, inline, setting  # noqa: E402

SEED = 1
LEVELS = (-1.0, -0.75, -0.5, -0.25, 0.0, 0.25, 0.5, 0.75, 1.0)
INPUT_ORDER = 3
PARALLEL = 2

# The loop's comparator offset differs from the bench's trip point by a few millivolts, so the pair ratio
# is bounded over offsets this far either side of it.
OFFSET_SPAN_V = 8e-3

# Twelve conversions leave the pair ratio loosely bound (0.9 to 11.3 in one mismatch sample at tt), and a
# strobe near the comparator's own decision band can contradict every bound, so up to two may.
MISFITS = 2

# CPU seconds of each deck's ngspice process
SECONDS = {}

# the signoff netlist brings every leaf cell, and the header brings the standard cells
LEAF_INCLUDE = re.compile(r"^\.include\s+(cells/\S+|\$PDK\S*sg13g2_stdcell\S*)\s*$", re.IGNORECASE)
FAILED = re.compile(r"timestep too small|simulation\(s\) aborted|^\s*error\b", re.IGNORECASE | re.MULTILINE)

# deck, then the post that reads its record, longest first so that the record of nsq_loop overlaps the rest
DECKS = {
    "nsq_loop": "nsq_loop.py",
    "held_levels": None,
    "noise": "noise.py",
    "int1_loop": "int1_loop.py",
    "int2_loop": "int2_loop.py",
    "model_integrators": None,
    "mm_cmp": None,
    "mm_dac": None,
}

# sane ranges: a parameter outside its range means a failed run or a broken block, not a corner. The
# capacitors are read straight from the netlist, so their ranges are wide enough that a capacitor drawn
# wrong still reaches the model and shows in its SNDR.
RANGES = {
    # y1 and y2 swing far less in a loop whose integrator gain is drawn wrong, which leaves their path
    # gains loosely fitted, so these ranges reach 50% either side of the plan's
    "k_a1": (0.75, 2.25), "k_a2": (0.75, 2.25), "k_a0": (0.375, 1.125),
    # the model's loop at tt runs away at -1 dBFS from g = 7.0
    "g": (0.0, 6.5), "rho": (0.6, 0.95), "a": (0.15, 0.35),
    "quantizer_fit_rms_lsb": (0.0, 0.05), "lsb_mv": (10.0, 20.0),
    "c1": (0.05, 2.0), "c2": (0.05, 2.0),
    "gain1_db": (50.0, 160.0), "gain2_db": (50.0, 160.0), "beta1": (0.2, 0.8), "beta2": (0.2, 0.8),
    "unsettled1": (0.0, 1e-3), "unsettled2": (0.0, 1e-3),
    "swing1": (0.5, 3.0), "swing2": (0.5, 3.0),
    "noise_in_uvrms": (1.0, 100.0),
    "input_gain": (0.95, 1.05), "input_offset_fs": (-0.01, 0.01), "input_fit_rms_ppm": (0.0, 30.0),
    "cmp_trip_1x_mv": (-30.0, 30.0), "cmp_trip_4x_mv": (-8.0, 8.0),
    "dac_unit_ff": (1.0, 1000.0),
}


def deck(name):
    """benches/NAME.sp on this corner's header and netlist, without its own copies of the leaf cells."""
    title, *body = inline(BENCHES / f"{name}.sp")
    header = [title,
              f".include {setting('SIGNOFF_HEADER')}",
              f".include {setting('SIGNOFF_NETLIST')}",
              f".include {Path(setting('PDK_ROOT')) / STANDARD_CELLS}"]
    return "\n".join(header + [line for line in body if not LEAF_INCLUDE.match(line)]) + "\n"


def simulate(name):
    """Run one deck in an ngspice process and a folder of its own, then its post if it has one."""
    text = deck(name)
    folder = bench.run_folder() / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    SECONDS[name] = usage.ru_utime + usage.ru_stime
    text = (folder / f"{name}.log").read_text(errors="replace")
    if process.returncode != 0:
        raise DataError(f"ngspice stopped with code {process.returncode} on {name}, see {folder / name}.log")
    failed = FAILED.search(text)
    if failed:
        raise DataError(f"{name}: ngspice reports '{failed.group(0).strip()}', see {folder / name}.log")

    script = DECKS[name]
    if script is None:
        return folder, text
    post = subprocess.run([sys.executable, str(BENCHES / script)], cwd=ROOT, capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(folder)})
    (folder / f"{name}.post").write_text(post.stdout + post.stderr)
    if post.returncode != 0:
        reason = (post.stderr.strip().splitlines() or ["no message"])[-1]
        raise DataError(f"the post of {name} failed: {reason}")
    return folder, post.stdout


def run_all():
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        futures = {name: pool.submit(simulate, name) for name in DECKS}
        try:
            return {name: future.result() for name, future in futures.items()}
        except BaseException:
            for future in futures.values():
                future.cancel()
            raise


def quantizer(output, folder, trip_v):
    found = blocks.pick(blocks.figures(output), ["k_a1", "k_a2", "k_a0", "fit_rms_lsb", "lsb_mv", "rho_loop", "a_loop",
                                                 "decision_errors", "conversions"], "nsq_loop")
    if found["decision_errors"]:
        raise DataError(f"nsq_loop: {found['decision_errors']:.0f} decisions differ from the code they set")

    record = quantizer_meas.whole_conversions(read_wrdata(folder / "nsq_loop.txt", nsq_loop.VECTORS))
    g_low, g_high, offset_low, offset_high, misfits = blocks.pair_ratio_with_offset(
        quantizer_meas.conversions(record), trip_v, OFFSET_SPAN_V)
    if misfits > MISFITS:
        raise DataError(f"nsq_loop: {misfits} strobes contradict every pair ratio at every offset tried")
    return {
        "k_a1": found["k_a1"], "k_a2": found["k_a2"], "k_a0": found["k_a0"],
        "g": 0.5 * (g_low + g_high), "g_low": g_low, "g_high": g_high, "g_misfits": misfits,
        "loop_offset_low_mv": offset_low * 1e3, "loop_offset_high_mv": offset_high * 1e3,
        "rho": found["rho_loop"], "a": found["a_loop"],
        "quantizer_fit_rms_lsb": found["fit_rms_lsb"], "decision_errors": found["decision_errors"],
        "lsb_mv": found["lsb_mv"], "conversions": found["conversions"],
    }


def loop(output, index):
    found = blocks.pick(blocks.figures(output), ["pm_deg", "ugf_mhz", "beta", "a0_db"], f"int{index}_loop")
    return {
        f"gain{index}_db": found["a0_db"], f"beta{index}": found["beta"], f"ugf{index}_mhz": found["ugf_mhz"],
        f"pm{index}_deg": found["pm_deg"], f"unsettled{index}": blocks.unsettled_share(found["ugf_mhz"] * 1e6),
    }


def integrators(folder):
    caps = blocks.capacitances(read_table(folder / "model_caps.dat"))
    swing = blocks.swings(read_table(folder / "model_swing.dat"))
    return {
        "c1": caps["cs1"] / caps["ci1"], "c2": caps["cs2"] / caps["ci2"],
        "cs1_pf": caps["cs1"] * 1e12, "ci1_pf": caps["ci1"] * 1e12,
        "cs2_ff": caps["cs2"] * 1e15, "ci2_ff": caps["ci2"] * 1e15,
        "swing1": swing["swing1"], "swing2": swing["swing2"],
    }


NOISE_TERMS = ("kt_c", "ota_white", "ota_flicker", "sense_flicker", "int2", "quantizer")


def noise_terms(output):
    found = blocks.pick(blocks.figures(output), [f"{term}_uvrms" for term in NOISE_TERMS] + ["in_uvrms"], "noise")
    terms = {term: found[f"{term}_uvrms"] for term in NOISE_TERMS}
    total = float(np.sqrt(sum(value ** 2 for value in terms.values())))
    if abs(total - found["in_uvrms"]) > 1e-3 * found["in_uvrms"]:
        raise DataError(f"the noise terms add to {total:.4g} uVrms, not the bench's {found['in_uvrms']:.4g}")
    return terms, found["in_uvrms"]


def input_path(folder):
    """The held input's polynomial against the level, and the same with unit gain for the model.

    The held bench's source has 1 MOhm across the sense pair, which takes 2% off every level, so the
    fitted gain is the bench's and is divided out. Offset and curvature stay as fitted.
    """
    record = read_wrdata(folder / "held_levels.dat", ["smp", "smpt", "topp", "topn", "botp", "botn", "gatep", "gaten"])
    held = blocks.held_inputs(record["time"], record, range(1, len(LEVELS) + 1))
    poly, rms = blocks.input_polynomial(LEVELS, held, INPUT_ORDER)
    figures = {f"input_p{power}": value for power, value in enumerate(poly)}
    figures.update({"input_offset_fs": poly[0], "input_gain": poly[1], "input_fit_rms_ppm": rms * 1e6})
    return tuple(value / poly[1] for value in poly), figures


def comparator(log, lsb_mv):
    found = blocks.pick(blocks.figures(log, names=("offset_1x_mv", "offset_4x_mv")),
                        ["offset_1x_mv", "offset_4x_mv"], "mm_cmp")
    # Both trip points are the one comparator's offset, read through either pair with the other at
    # zero, so only the 1x trip enters the model; the 4x trip is printed as a check.
    return {
        "cmp_trip_1x_mv": found["offset_1x_mv"], "cmp_trip_4x_mv": found["offset_4x_mv"],
        "cmp_offset_fs": blocks.referred_offset(found["offset_1x_mv"] * 1e-3, lsb_mv * 1e-3),
    }


def dac_units(folder):
    record = read_wrdata(folder / "mm_dac.txt", mm_dac.VECTORS)
    sides = {}
    for side in mm_dac.SIDES:
        steps = {f"u{side}{k}": record[f"u{side}{k}"] for k in range(1, mm_dac.UNITS + 1)}
        try:
            values = capacitances(record["time"], record[f"itop{side}"], steps, mm_dac.LEAD, mm_dac.SPAN)
        except MeasurementError as error:
            raise DataError(f"mm_dac: {error}") from None
        sides[side] = list(values.values())
    figures = {"dac_unit_ff": 1e15 * float(np.mean(sides["p"] + sides["n"]))}
    weights = {side: blocks.unit_weights(values) for side, values in sides.items()}
    for side, values in weights.items():
        figures.update({f"dac_{side}{k}": value for k, value in enumerate(values, 1)})
    return weights, figures


def transfer_text(name, function):
    numerator, denominator = function
    return (f"note: model {name.upper()} numerator {modulator.polynomial_text(numerator)}, "
            f"denominator {modulator.polynomial_text(denominator)} (powers of z^-1)")


def model_figures(result):
    """Numbers of the model's result as figures; its NTF, STF and other texts as note lines."""
    if dataclasses.is_dataclass(result):
        result = dataclasses.asdict(result)
    if not isinstance(result, dict):
        raise DataError(f"the model returned {type(result).__name__}, not its figures")
    figures = {}
    for name, value in result.items():
        if isinstance(value, str):
            print(f"note: model {name} {value}")
        elif name in ("ntf", "stf"):
            print(transfer_text(name, value))
        elif isinstance(value, (int, float, np.integer, np.floating)) and not isinstance(value, bool):
            figures[name] = float(value)
    if "sndr_db" not in figures:
        raise DataError("the model gave no sndr_db")
    return figures


def corner_blocks():
    """Simulate the blocks at this corner or sample; the model's parameters and the figures they came from."""
    runs = run_all()
    figures = {}

    figures.update(loop(runs["int1_loop"][1], 1))
    figures.update(loop(runs["int2_loop"][1], 2))
    figures.update(integrators(runs["model_integrators"][0]))
    terms, total = noise_terms(runs["noise"][1])
    figures.update({f"noise_{term}_uvrms": value for term, value in terms.items()})
    figures["noise_in_uvrms"] = total
    poly, input_figures = input_path(runs["held_levels"][0])
    figures.update(input_figures)
    trip = blocks.pick(blocks.figures(runs["mm_cmp"][1], names=("offset_1x_mv",)), ["offset_1x_mv"], "mm_cmp")
    figures.update(quantizer(runs["nsq_loop"][1], runs["nsq_loop"][0], trip["offset_1x_mv"] * 1e-3))
    figures.update(comparator(runs["mm_cmp"][1], figures["lsb_mv"]))
    weights, unit_figures = dac_units(runs["mm_dac"][0])
    figures.update(unit_figures)
    for name, (low, high) in RANGES.items():
        blocks.within(name, figures[name], low, high)

    # ota1's offset only moves the DC code, so it is left out of the cost of every run
    parameters = modulator.Blocks(
        k_a1=figures["k_a1"], k_a2=figures["k_a2"], k_a0=figures["k_a0"], g=figures["g"], rho=figures["rho"],
        a=figures["a"], c1=figures["c1"], c2=figures["c2"], gain1_db=figures["gain1_db"],
        gain2_db=figures["gain2_db"], beta1=figures["beta1"], beta2=figures["beta2"],
        unsettled1=figures["unsettled1"], unsettled2=figures["unsettled2"], swing1=figures["swing1"],
        swing2=figures["swing2"], units_p=weights["p"], units_n=weights["n"],
        cmp_offset_fs=figures["cmp_offset_fs"], noise_uvrms=terms, input_poly=poly).check()
    return parameters, figures


def cpu_seconds():
    """User and system time of this script and of the ngspice processes it waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def measure():
    parameters, figures = corner_blocks()

    print("note: the noise terms are an estimate from .noise of the integrating phase plus kT/C, at this corner's temperature")
    print(f"note: the input path is a polynomial of order {INPUT_ORDER} fitted to the held input at {len(LEVELS)} levels")
    figures.update(model_figures(modulator.performance(parameters, SEED)))

    print("note: CPU seconds of each deck, " + ", ".join(f"{name} {SECONDS[name]:.1f}" for name in DECKS))
    figures["cpu_s"] = cpu_seconds()
    return figures


if __name__ == "__main__":
    bench.main(measure)
