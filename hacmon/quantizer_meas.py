"""Figures of the noise-shaping quantizer from a nsq_step record."""

import math

import numpy as np

from hacmon.model import Loop
from hacmon.spicedata import DataError

LOOP = Loop()
LEVELS = LOOP.levels
BITS = 4
GAIN = LOOP.k
SUM_WEIGHTS = {"y1": LOOP.a1, "y2": LOOP.a2, "u": LOOP.a0}


class MeasurementError(DataError):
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


def difference(record, positive, negative, moment):
    """v(positive) - v(negative) of a record at `moment`."""
    time = record["time"]
    return float(np.interp(moment, time, record[positive]) - np.interp(moment, time, record[negative]))


def sums(record, moment):
    """y1, y2 and u at `moment`, in full-scale units of the reference pins."""
    full_scale = difference(record, "vrefp", "vrefn", moment)
    return {name: difference(record, f"{name}p", f"{name}n", moment) / full_scale for name in SUM_WEIGHTS}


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

    def between(positive, negative, moment):
        return difference(record, positive, negative, moment)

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
        inputs = sums(record, rises[0])
        result.append({
            "x": sum(SUM_WEIGHTS[name] * inputs[name] for name in SUM_WEIGHTS),
            "first_strobe": float(rises[0]),
            "trial_codes": [code(t - guard) for t in rises],
            "trial_tops": [between("topp", "topn", t - guard) for t in rises],
            "trial_res": [between("resp", "resn", t - guard) for t in rises],
            "decisions": [int(at("cmp", t - guard) > level) for t in falls],
            "code": code(shares[n] - guard),
            "half": int(at("half", shares[n] - guard) > level),
            "residue": between("topp", "topn", shares[n] - guard),
            "shared": between("intp", "intn", merges[n] - guard),
            "res_before": between("resp", "resn", merges[n] - guard),
            "res_after": between("resp", "resn", merge_ends[n] + guard),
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


def whole_conversions(record, start="ffs"):
    """The record cut to whole conversions, from the first to the last rise of `start`."""
    if "time" not in record or start not in record:
        raise MeasurementError(f"record lacks time or {start}")
    edges = crossings(record["time"], record[start], logic_level(record[start]), rising=True)
    if len(edges) < 2:
        raise MeasurementError(f"{len(edges)} rises of {start}, need two to bound a conversion")
    # the point before the first rise stays, so the cut record still shows that edge
    first = max(int(np.searchsorted(record["time"], edges[0])) - 1, 0)
    last = int(np.searchsorted(record["time"], edges[-1]))
    return {name: values[first:last] for name, values in record.items()}


def loop_inputs(record, conversion_list, sample="toprst", start="ffs", guard=1e-9):
    """y1, y2 and u of each conversion, in full-scale units, as held and as sampled.

    Held is just before `start` rises, at the end of the integrators' window. Sampled is just before
    `sample` falls, when the top plate takes its charge.
    """
    missing = [name for name in ("time", sample, start, "vrefp", "vrefn") + tuple(
        f"{name}{side}" for name in SUM_WEIGHTS for side in "pn") if name not in record]
    if missing:
        raise MeasurementError(f"record lacks {', '.join(missing)}")
    time = record["time"]
    starts = crossings(time, record[start], logic_level(record[start]), rising=True)
    samples = crossings(time, record[sample], logic_level(record[sample]), rising=False)

    result = []
    for n, c in enumerate(conversion_list):
        taken = samples[samples < c["first_strobe"]]
        if len(taken) == 0:
            raise MeasurementError(f"conversion {n}: no {sample} edge before its first strobe")
        begun = starts[starts < taken[-1]]
        if len(begun) == 0 or c["first_strobe"] - begun[-1] > 4 * (c["first_strobe"] - taken[-1]):
            raise MeasurementError(f"conversion {n}: no {start} edge shortly before its sampling edge")
        result.append({"held": sums(record, begun[-1] - guard), "sampled": sums(record, taken[-1] - guard)})
    return result


def path_gains(inputs, tops, lsb):
    """k times each sum weight, from a least-squares fit of the first trial's top plate to y1, y2 and u.

    `inputs` holds one {name: value} a conversion. Returns the gains by name and the fit's rms
    residual in CDAC steps.
    """
    names = list(SUM_WEIGHTS)
    if len(inputs) != len(tops):
        raise MeasurementError(f"{len(inputs)} input sets against {len(tops)} top-plate values")
    if len(inputs) < len(names) + 2:
        raise MeasurementError(f"{len(inputs)} conversions are too few to fit {len(names)} paths")
    matrix = np.column_stack([[values[name] for values in inputs] for name in names] + [np.ones(len(inputs))])
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise MeasurementError("y1, y2 and u do not vary independently in the record")
    tops = np.asarray(tops, dtype=float)
    solution, *_ = np.linalg.lstsq(matrix, tops, rcond=None)
    residual = tops - matrix @ solution
    gains = {name: quantizer_gain(solution[index], lsb) for index, name in enumerate(names)}
    return gains, float(np.sqrt(np.mean(residual ** 2)) / abs(lsb))


def pair_ratio_bounds(conversion_list):
    """The ratio g of the CRES pair to the top-plate pair that the loop's own decisions allow.

    CMP is high when (topn - topp) + g (resn - resp) > 0, because both pairs are crossed. Each strobe
    bounds g from one side; the interval kept is the one that the fewest strobes contradict.
    Returns its low and high ends and the number of contradicting strobes.
    """
    tops, residues, signs = [], [], []
    for c in conversion_list:
        tops += c["trial_tops"]
        residues += c["trial_res"]
        signs += [-1.0 if d else 1.0 for d in c["decisions"]]
    tops, residues, signs = np.array(tops), np.array(residues), np.array(signs)
    if len(tops) == 0:
        raise MeasurementError("no strobe to bound the pair ratio")
    usable = residues != 0
    limits = -tops[usable] / residues[usable]
    if len(limits) == 0:
        raise MeasurementError("CRES held no residue at any strobe")

    def misfits(g):
        return int(np.count_nonzero(signs * (tops + g * residues) <= 0))

    edges = np.unique(limits)
    candidates = np.concatenate([[edges[0] - 1.0], 0.5 * (edges[:-1] + edges[1:]), [edges[-1] + 1.0]])
    counts = np.array([misfits(g) for g in candidates])
    best = int(np.argmin(counts))
    low = edges[best - 1] if best > 0 else -math.inf
    high = edges[best] if best < len(edges) else math.inf
    return float(low), float(high), int(counts[best])

