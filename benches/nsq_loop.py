#!/usr/bin/env python3
"""Quantizer coefficients as the running modulator has them, from the nsq_loop record."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from hacmon import bench  # noqa: E402
from hacmon.quantizer_meas import (conversions, decision_errors, line_fit, loop_inputs,  # noqa: E402
                                   merge_ratio, pair_ratio_bounds, path_gains, share_ratio, step_size,
                                   whole_conversions)
from hacmon.spicedata import read_wrdata  # noqa: E402

# up and un are the modulator's inputs, vrefp and vrefn the reference pins
VECTORS = ["ffs", "toprst", "cmpck", "nss", "nsm", "bit3", "bit2", "bit1", "bit0", "half", "cmp", "topp",
           "topn", "intp", "intn", "resp", "resn", "y1p", "y1n", "y2p", "y2n", "up", "un", "vrefp", "vrefn"]


def measure(record):
    record = whole_conversions(record)
    found = conversions(record)
    inputs = loop_inputs(record, found)
    lsb = step_size(found)
    tops = [c["trial_tops"][0] for c in found]

    # y1 and y2 are the integrators' held states; u is taken as the top plate sampled it, because
    # the units' kick has not settled at the pins by then and is an error of the input, not of a path
    states = [{"y1": i["held"]["y1"], "y2": i["held"]["y2"], "u": i["sampled"]["u"]} for i in inputs]
    gains, fit_rms = path_gains(states, tops, lsb)

    low, high, misfits = pair_ratio_bounds(found)
    shared = [c["shared"] for c in found]
    held_y1 = [i["held"]["y1"] for i in inputs]
    return {
        "k_a1": gains["y1"],
        "k_a2": gains["y2"],
        "k_a0": gains["u"],
        "fit_rms_lsb": fit_rms,
        "y1_sampled_per_held": line_fit(held_y1, [i["sampled"]["y1"] for i in inputs])[0],
        "y1_held_rms_fs": float(np.sqrt(np.mean(np.square(held_y1)))),
        "lsb_mv": lsb * 1e3,
        "g_loop": 0.5 * (low + high),
        "g_low": low,
        "g_high": high,
        "g_misfits": misfits,
        "rho_loop": share_ratio([c["residue"] for c in found], shared),
        "a_loop": merge_ratio([c["res_before"] for c in found], [c["res_after"] for c in found], shared),
        "decision_errors": decision_errors(found),
        "conversions": len(found),
    }


def read_and_measure():
    return measure(read_wrdata(bench.run_folder() / "nsq_loop.txt", VECTORS))


if __name__ == "__main__":
    bench.main(read_and_measure)
