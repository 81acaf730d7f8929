#!/usr/bin/env python3
"""Run length of the overload detector: the longest run of end codes that a legal input gives, and the
recovery from 12 samples at 2 FS with the detector, both from the ideal loop of hacmon/model.py."""

import dataclasses
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hacmon import model  # noqa: E402
from hacmon.overload import recovery_figure  # noqa: E402

RATE = 1.024e6
LEGAL_FS = 10 ** (-1 / 20)
TONES_HZ = (500, 1000, 2000, 3000, 4000, 5000, 6000, 7000, 8000)
PHASES = (0.0, 0.7, 1.9)
LENGTH = 8192
DC_STEP_FS = 0.001

# Integrator rails (y1, y2): equal at 2.0 and 2.1 FS for the legal search, where they never act.
# The recovery check spans y1 from 1.9 to 2.2 FS and y2 from 1.5 FS up, around the 2.03 and
# 1.77 FS that the overload bench reads at ff_hot. At the ss_cold rails (1.70 and 1.54 FS) the
# ideal loop at a count of 10 misses a 13-sample overload, which the transistor loop recovers from
# in 11 samples (overload bench, 13 samples at 2 FS, ss_cold), so those rails are left out.
LEGAL_RAILS_FS = ((2.0, 2.0), (2.1, 2.1))
RECOVERY_RAILS_FS = tuple((y1, y2) for y1 in (1.9, 2.0, 2.1, 2.2)
                          for y2 in (1.5, 1.6, 1.7, 1.8, 1.9, 2.0, 2.1, 2.2))

# overload case of the specification
BEFORE = 64
OVERLOAD = 12
OVERLOAD_FS = 2.0
BACK_FS = 0.5
AFTER = 200
RECOVERY_LIMIT = 16

COUNTS = range(2, 17)

DRIFT = ("c1", "c2", "a1", "a2", "a0", "k", "g", "rho", "a")


def plan_loop():
    return model.Loop(overload_run=None)


def measured_loop():
    """The loop with the products k a1, k a2, k a0 and g, rho, a read from the running modulator."""
    plan = plan_loop()
    return dataclasses.replace(plan, a1=1.510 / plan.k, a2=1.503 / plan.k, a0=0.746 / plan.k, g=3.6,
                               rho=0.776, a=0.238)


def coefficient_sets():
    """(name, loop) for the plan, the measured loop and each plan coefficient moved by 20% either way."""
    plan = plan_loop()
    sets = [("plan", plan), ("measured", measured_loop())]
    for name in DRIFT:
        for factor in (0.8, 1.2):
            sets.append((f"{name} x{factor}", dataclasses.replace(plan, **{name: getattr(plan, name) * factor})))
    return sets


def legal_inputs(length=LENGTH, dc_step=DC_STEP_FS):
    """DC across -1 dBFS to +1 dBFS and the -1 dBFS sine at tones across the band, one record a row."""
    count = int(round(2 * LEGAL_FS / dc_step)) + 1
    dc = np.repeat(np.linspace(-LEGAL_FS, LEGAL_FS, count)[:, None], length, axis=1)
    n = np.arange(length)
    sines = np.array([LEGAL_FS * np.sin(2 * np.pi * tone * n / RATE + phase)
                      for tone in TONES_HZ for phase in PHASES])
    return np.vstack([dc, sines])


def longest_end_run(codes, levels=16):
    """Longest run of consecutive end codes (0 and the top code counted together) in each row."""
    codes = np.atleast_2d(codes)
    end = (codes == 0) | (codes == levels - 1)
    run = np.zeros(codes.shape[0], dtype=int)
    longest = np.zeros(codes.shape[0], dtype=int)
    for n in range(codes.shape[1]):
        run = np.where(end[:, n], run + 1, 0)
        longest = np.maximum(longest, run)
    return longest


def railed(loop, rails, count):
    return dataclasses.replace(loop, swing=rails[0], swing_y2=rails[1], overload_run=count)


def longest_legal_run(sets, inputs, rails=LEGAL_RAILS_FS):
    """Longest end-code run over every coefficient set, rail and legal input, detector off."""
    worst = (0, None, None)
    for name, loop in sets:
        for rail in rails:
            loop_off = railed(loop, rail, None)
            longest = longest_end_run(model.run(loop_off, inputs), loop.levels)
            if longest.max() > worst[0]:
                worst = (int(longest.max()), name, rail)
    return worst


def overload_record(overload=OVERLOAD):
    return np.r_[np.full(BEFORE, BACK_FS), np.full(overload, OVERLOAD_FS), np.full(AFTER, BACK_FS)]


def worst_recovery(loop, count, rails=RECOVERY_RAILS_FS):
    """Worst recovery with the detector at `count` over the rails and every phase of the overload
    against the count, which overloads of 12 to 12 + count samples cover."""
    worst = 0
    for rail in rails:
        loop_on = railed(loop, rail, count)
        for overload in range(OVERLOAD, OVERLOAD + count + 1):
            u = overload_record(overload)
            samples = recovery_figure(model.run(loop_on, u), u, BEFORE + overload)
            worst = max(worst, samples)
    return worst


def choose_count(longest, recoveries):
    """The count with the largest smaller margin, in codes over the longest legal run and in samples
    under the recovery limit; the smaller count on a tie, None when no count has both."""
    best, best_margin = None, 0
    for count in sorted(recoveries):
        margin = min(count - longest, RECOVERY_LIMIT - recoveries[count])
        if margin > best_margin:
            best, best_margin = count, margin
    return best


def main():
    sets = coefficient_sets()
    inputs = legal_inputs()
    longest, where, rail = longest_legal_run(sets, inputs)
    print(f"longest legal run: {longest} end codes ({where}, integrators clipped at {rail[0]} FS)")

    checked = dict(sets[:2])
    recoveries = {count: max(worst_recovery(loop, count) for loop in checked.values()) for count in COUNTS}
    for count, samples in recoveries.items():
        print(f"count {count}: worst recovery {samples} samples (plan and measured loops)")

    count = choose_count(longest, recoveries)
    if count is None:
        print("no count both clears the legal runs with margin and recovers within "
              f"{RECOVERY_LIMIT} samples; a swing limit near 0.8 FS is needed as well")
        return 1
    print(f"chosen N: {count} end codes")

    # with legal inputs the detector must never act
    for name, loop in sets:
        for rail in LEGAL_RAILS_FS:
            off = model.run(railed(loop, rail, None), inputs)
            on = model.run(railed(loop, rail, count), inputs)
            if not np.array_equal(off, on):
                print(f"the detector acts on a legal input ({name}, rails {rail} FS)")
                return 1
    print("legal inputs: codes unchanged with the detector")

    # the drift cases, for information
    for name, loop in sets[2:]:
        samples = worst_recovery(loop, count)
        if samples > RECOVERY_LIMIT:
            print(f"drift {name}: worst recovery {samples} samples")
    return 0


if __name__ == "__main__":
    sys.exit(main())
