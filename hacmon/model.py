"""Ideal-element loop of the CIFF modulator with the noise-shaping SAR quantizer, in full-scale units."""

from dataclasses import dataclass

import numpy as np

# code of a sample that the overload detector spends in reset, which gives no code
RESET = -1


@dataclass
class Loop:
    c1: float = 1.0
    c2: float = 0.5
    a1: float = 0.5
    a2: float = 0.5
    a0: float = 0.25
    k: float = 3.0
    g: float = 4.0
    a: float = 0.25
    rho: float = 0.78
    levels: int = 16
    # integrator clips at the OTAs' output swing; y2 takes swing_y2 where it rails lower than y1
    # (1.77 FS against 2.03 FS at ff_hot and 1.54 against 1.70 FS at ss_cold, overload bench)
    swing: float = 2.0
    swing_y2: float | None = None
    # End codes (0 or the top code) in a row after which ctrl spends the next sample in reset, as in
    # the wake window. None turns the detector off. scripts/overload_run.py sets the value, and
    # OVERLOAD_RUN in rtl/hacmon_ctrl.sv must equal it.
    overload_run: int | None = 10


def quantize(value, levels):
    """Mid-rise quantizer with `levels` outputs from -1 to +1; returns the code."""
    step = 2.0 / (levels - 1)
    code = np.clip(np.floor((np.asarray(value) + 1.0) / step + 0.5), 0, levels - 1).astype(int)
    return int(code) if code.ndim == 0 else code


def states(loop, u):
    """Codes and loop states for input samples u (full-scale units), one row per record.

    u may be one record or a 2-D array of records side by side. Returns a dict of arrays shaped like
    u: "codes" (RESET in a sample spent in reset), and "y1", "y2" and "w", each as sample n reads it.
    """
    u = np.asarray(u, dtype=float)
    records = np.atleast_2d(u)
    count, length = records.shape
    y1, y2, w = np.zeros(count), np.zeros(count), np.zeros(count)
    run = np.zeros(count, dtype=int)
    pending = np.zeros(count, dtype=bool)
    result = {name: np.zeros(records.shape) for name in ("y1", "y2", "w")}
    codes = np.zeros(records.shape, dtype=int)
    top = loop.levels - 1
    swing_y2 = loop.swing if loop.swing_y2 is None else loop.swing_y2

    for n in range(length):
        un = records[:, n]
        result["y1"][:, n], result["y2"][:, n], result["w"][:, n] = y1, y2, w

        s = loop.k * (loop.a1 * y1 + loop.a2 * y2 + loop.a0 * un)
        code = quantize(s + loop.g * w, loop.levels)
        v = (2.0 * code - top) / top

        w_next = (1 - loop.a) * w + loop.a * loop.rho * (s - v)
        y2_next = np.clip(y2 + loop.c2 * y1, -swing_y2, swing_y2)
        y1_next = np.clip(y1 + loop.c1 * (un - v), -loop.swing, loop.swing)

        # reset sample: integrators and noise-shaping state cleared, no code, run count restarts
        codes[:, n] = np.where(pending, RESET, code)
        end = (code == 0) | (code == top)
        run = np.where(pending | ~end, 0, run + 1)
        y1 = np.where(pending, 0.0, y1_next)
        y2 = np.where(pending, 0.0, y2_next)
        w = np.where(pending, 0.0, w_next)
        if loop.overload_run is None:
            pending = np.zeros(count, dtype=bool)
        else:
            pending = ~pending & (run >= loop.overload_run)

    result["codes"] = codes
    if u.ndim < 2:
        result = {name: values[0] for name, values in result.items()}
    return result


def run(loop, u):
    """Codes of the loop for input samples u (full-scale units); RESET marks a sample spent in reset."""
    return states(loop, u)["codes"]
