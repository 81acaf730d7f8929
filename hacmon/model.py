"""Ideal-element loop of the CIFF modulator with the noise-shaping SAR quantizer, in full-scale units."""

from dataclasses import dataclass

import numpy as np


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
    swing: float = 0.8


def quantize(value, levels):
    """Mid-rise quantizer with `levels` outputs from -1 to +1; returns the code."""
    step = 2.0 / (levels - 1)
    code = np.floor((value + 1.0) / step + 0.5)
    return int(np.clip(code, 0, levels - 1))


def run(loop, u):
    """Codes of the loop for input samples u (full-scale units)."""
    y1 = y2 = w = 0.0
    codes = np.zeros(len(u), dtype=int)
    for n, un in enumerate(u):
        s = loop.k * (loop.a1 * y1 + loop.a2 * y2 + loop.a0 * un)
        code = quantize(s + loop.g * w, loop.levels)
        v = (2.0 * code - (loop.levels - 1)) / (loop.levels - 1)
        codes[n] = code

        w = (1 - loop.a) * w + loop.a * loop.rho * (s - v)
        y2 = np.clip(y2 + loop.c2 * y1, -loop.swing, loop.swing)
        y1 = np.clip(y1 + loop.c1 * (un - v), -loop.swing, loop.swing)
    return codes
