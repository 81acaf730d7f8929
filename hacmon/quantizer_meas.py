"""Figures of the noise-shaping quantizer from a nsq_step record."""

import math

import numpy as np

LEVELS = 16
BITS = 4
GAIN = 3.0
SUM_WEIGHTS = {"y1": 0.5, "y2": 0.5, "u": 0.25}


class MeasurementError(ValueError):
    pass


def crossings(time, signal, level, rising):
    above = signal >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def logic_level(signal):
    low, high = float(np.min(signal)), float(np.max(signal))
    if high - low < 0.5:
        raise MeasurementError(f"logic signal swings only {high - low:.3g} V")
    return 0.5 * (low + high)


def conversions(record, guard=1e-9):
    """Split a record into conversions and read each one just before its phase edges.

    The record holds time, the phases ffs, cmpck, nss, nsm, the bits bit3..bit0, half and cmp,
    and the nodes topp, topn, intp, intn, resp, resn, y1p .. un, vrefp, vrefn.
    """
    missing = [name for name in ("time", "ffs", "cmpck", "nss", "nsm", "half", "cmp", "topp", "topn",
                                 "intp", "intn", "resp", "resn", "y1p", "y1n", "y2p", "y2n", "up", "un",
                                 "vrefp", "vrefn") + tuple(f"bit{k}" for k in range(BITS))
               if name not in record]
    if missing:
        raise MeasurementError(f"record lacks {', '.join(missing)}")
    time = record["time"]
    level = logic_level(record["ffs"])

    def at(name, moment):
        return float(np.interp(moment, time, record[name]))

    def difference(positive, negative, moment):
        return at(positive, moment) - at(negative, moment)

    def code(moment):
        return sum(int(at(f"bit{k}", moment) > level) << k for k in range(BITS))

    strobes = crossings(time, record["cmpck"], level, rising=True)
    strobe_ends = crossings(time, record["cmpck"], level, rising=False)
    shares = crossings(time, record["nss"], level, rising=True)
    merges = crossings(time, record["nsm"], level, rising=True)
    merge_ends = crossings(time, record["nsm"], level, rising=False)
    count = len(shares)
    if count == 0:
        raise MeasurementError("no conversion in the record")
    if len(strobes) < BITS * count or len(strobe_ends) < BITS * count or len(merge_ends) < count:
        raise MeasurementError(f"{count} conversions but {len(strobes)} strobes and {len(merge_ends)} merges")

    result = []
    for n in range(count):
        rises = strobes[BITS * n:BITS * (n + 1)]
        falls = strobe_ends[BITS * n:BITS * (n + 1)]
        if not (rises[-1] < shares[n] < merges[n] < merge_ends[n]) or np.any(falls < rises):
            raise MeasurementError(f"conversion {n}: phases out of order")
        full_scale = difference("vrefp", "vrefn", rises[0])
        inputs = {name: difference(f"{name}p", f"{name}n", rises[0]) / full_scale for name in SUM_WEIGHTS}
        result.append({
            "x": sum(SUM_WEIGHTS[name] * inputs[name] for name in SUM_WEIGHTS),
            "trial_codes": [code(t - guard) for t in rises],
            "trial_tops": [difference("topp", "topn", t - guard) for t in rises],
            "decisions": [int(at("cmp", t - guard) > level) for t in falls],
            "code": code(shares[n] - guard),
            "half": int(at("half", shares[n] - guard) > level),
            "residue": difference("topp", "topn", shares[n] - guard),
            "shared": difference("intp", "intn", merges[n] - guard),
            "res_before": difference("resp", "resn", merges[n] - guard),
            "res_after": difference("resp", "resn", merge_ends[n] + guard),
        })
    return result


def line_fit(x, y):
    """Slope and intercept of a least-squares line."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if len(x) < 2 or np.ptp(x) == 0:
        raise MeasurementError("a line fit needs two or more distinct points")
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept)


def step_size(conversion_list):
    """Top-plate step of one CDAC unit, from every trial and the final code of each conversion."""
    steps, changes = [], []
    for c in conversion_list:
        start_code, start_top = c["trial_codes"][0], c["trial_tops"][0]
        points = list(zip(c["trial_codes"][1:], c["trial_tops"][1:]))
        points.append((c["code"] + 0.5 * c["half"], c["residue"]))
        for trial, top in points:
            steps.append(trial - start_code)
            changes.append(top - start_top)
    steps, changes = np.array(steps, dtype=float), np.array(changes)
    if not np.any(steps):
        raise MeasurementError("the CDAC never moved")
    return float(np.sum(steps * changes) / np.sum(steps * steps))


def quantizer_gain(top_per_sum, lsb):
    """k from the top-plate volts per full-scale unit of the weighted sum and from one CDAC step.

    Thresholds sit 2/(LEVELS - 1) of s apart and one step apart on the top plate, and the top plate
    carries minus the sum, so k = -2 top_per_sum / ((LEVELS - 1) lsb).
    """
    if lsb == 0:
        raise MeasurementError("zero CDAC step")
    return -2 * top_per_sum / ((LEVELS - 1) * lsb)


def share_ratio(residues, shared):
    slope, _ = line_fit(residues, shared)
    return slope


def merge_ratio(before, after, shared):
    """a in res_after = (1 - a) res_before + a shared, fitted through the origin."""
    pull = np.asarray(shared) - np.asarray(before)
    move = np.asarray(after) - np.asarray(before)
    if not np.any(pull):
        raise MeasurementError("CINT never differed from CRES")
    return float(np.sum(pull * move) / np.sum(pull * pull))


def output_level(code):
    return (2 * code - (LEVELS - 1)) / (LEVELS - 1)


def residue_errors(x, codes, residues, lsb, gain=GAIN):
    """Residue against the ideal s - v, in quantizer steps (2/15 of s)."""
    step = 2 / (LEVELS - 1)
    ideal = gain * np.asarray(x) - output_level(np.asarray(codes))
    measured = -np.asarray(residues) / lsb * step
    return (measured - ideal) / step


def decision_errors(conversion_list):
    """Strobes whose CMP differs from the bit that the driven code holds there."""
    errors = 0
    for c in conversion_list:
        for strobe, decision in enumerate(c["decisions"]):
            errors += decision != (c["code"] >> (BITS - 1 - strobe)) & 1
    return errors


def figures(conversion_list):
    x = [c["x"] for c in conversion_list]
    first_tops = [c["trial_tops"][0] for c in conversion_list]
    top_per_sum, _ = line_fit(x, first_tops)
    lsb = step_size(conversion_list)
    residues = [c["residue"] for c in conversion_list]
    errors = residue_errors(x, [c["code"] for c in conversion_list], residues, lsb)
    return {
        "k_meas": quantizer_gain(top_per_sum, lsb),
        "lsb_mv": lsb * 1e3,
        "rho_meas": share_ratio(residues, [c["shared"] for c in conversion_list]),
        "a_meas": merge_ratio([c["res_before"] for c in conversion_list],
                              [c["res_after"] for c in conversion_list],
                              [c["shared"] for c in conversion_list]),
        "res_err_lsb": float(np.max(np.abs(errors))),
        "decision_errors": decision_errors(conversion_list),
    }


def print_figures(values):
    for name, value in values.items():
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is not a number")
        print(f"{name} = {value:.6g}")
