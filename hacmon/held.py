"""Charge held on a bottom-plate sampled capacitor array, against the input it tracked.

Once its top-plate switch opens, the top plates of one side's units form a floating island, and
the charge on it is what the integrator takes later. We never read that charge directly. The
island's charge moves only through its switches, so a move of the mean bottom-plate voltage
that leaves the charge alone moves the top plate by a fixed share, the island's attenuation.
We measure that share from a step of the bottom plates while the island floats (the DAC phase),
and count whatever the top plate did beyond it as charge, referred to the input.
"""

import numpy as np

from hacmon.spicedata import DataError

# a bottom-plate step below this gives no usable attenuation
MIN_STEP_V = 5e-3


def _at(time, value, when):
    if not time[0] <= when <= time[-1]:
        raise DataError(f"time {when:.4g} s lies outside the record")
    return float(np.interp(when, time, value))


def island_error(time, top, bottom, track, hold, stepped):
    """Input-referred change of one island's charge between `track` and `hold`, in volts.

    `top` is the island's voltage and `bottom` the mean of its units' bottom plates. Between
    `hold` and `stepped` the bottom plates are driven to the references while the island
    floats. Returns the error and the attenuation.
    """
    bottom_step = _at(time, bottom, stepped) - _at(time, bottom, hold)
    if abs(bottom_step) < MIN_STEP_V:
        raise DataError(f"the bottom plates step by {bottom_step * 1e3:.2f} mV, too little to read the attenuation")
    attenuation = (_at(time, top, stepped) - _at(time, top, hold)) / bottom_step
    if not 0.5 < attenuation <= 1.0:
        raise DataError(f"island attenuation {attenuation:.4g} is not that of a floating top plate")

    bottom_move = _at(time, bottom, hold) - _at(time, bottom, track)
    top_move = _at(time, top, hold) - _at(time, top, track)
    return bottom_move - top_move / attenuation, attenuation


def check_phases(time, data, track, hold):
    """Fail unless SMPT is high at `track`, both phases are low at `hold` and both boosted gates are off."""
    high = max(np.max(data["smp"]), np.max(data["smpt"]))
    if high <= 0:
        raise DataError("the phase lines never rise")
    if _at(time, data["smpt"], track) < 0.9 * high:
        raise DataError(f"SMPT is not high at {track:.4g} s, so the tracked value is not read before the top plate opens")
    for name in ("smp", "smpt"):
        if _at(time, data[name], hold) > 0.1 * high:
            raise DataError(f"{name.upper()} is not low at {hold:.4g} s, so the held value is read too early")
    for side in ("p", "n"):
        if _at(time, data[f"gate{side}"], hold) >= _at(time, data[f"bot{side}"], hold):
            raise DataError(f"the {side.upper()} side's boosted gate is still above its bottom plates at {hold:.4g} s")


def held_error(time, data, track, hold, stepped):
    """Differential held minus tracked input in volts, and the tracked differential input."""
    time = np.asarray(time, dtype=float)
    check_phases(time, data, track, hold)
    error_p, _ = island_error(time, data["topp"], data["botp"], track, hold, stepped)
    error_n, _ = island_error(time, data["topn"], data["botn"], track, hold, stepped)
    tracked = (_at(time, data["botp"], track) - _at(time, data["topp"], track)) - (
        _at(time, data["botn"], track) - _at(time, data["topn"], track)
    )
    return error_p - error_n, tracked


def worst(errors):
    """The name and value of the largest error in magnitude, sign kept."""
    if not errors:
        raise DataError("no held errors to compare")
    if not all(np.isfinite(value) for value in errors.values()):
        raise DataError("a held error is not finite")
    name = max(errors, key=lambda key: abs(errors[key]))
    return name, errors[name]
