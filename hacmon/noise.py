"""Input-referred noise of a sampled integrator from a .noise sweep.

The noise at the summing node of the first integrator, taken in its integrating phase, is
split into a white and a flicker part. The white part is sampled once a cycle, so all of it
up to and past the loop bandwidth folds into the Nyquist band, and the band takes 1/OSR of it.
The flicker part is slow and is integrated only over the signal band.

We stop the white integral at ten times the loop's half-power corner. A single-pole loop keeps
94% of its noise below that, and what lies above is the thermal noise of switches and wires
against the capacitors, which the kT/C term already counts.

The quantizer adds the kT/C of its top plates, CINT and CRES, white once a sample and shaped
by the loop's NTF in band.
"""

import math
from pathlib import Path

import numpy as np

from hacmon.model import Loop
from hacmon.spicedata import DataError, read_table

BOLTZMANN = 1.380649e-23
OSR = 64
BAND = (16.0, 8e3)


def _checked(frequency, density):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 4:
        raise DataError("frequency and density must be equal-length vectors of four points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise DataError("non-finite noise data")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise DataError("frequency is not positive and increasing")
    if np.any(density < 0):
        raise DataError("negative noise density")
    return frequency, density


def integrate(frequency, density, low, high):
    """Integral of a power density (V^2/Hz) from `low` to `high`, in V^2."""
    frequency, density = _checked(frequency, density)
    if low < frequency[0] or high > frequency[-1] or low >= high:
        raise DataError(f"band {low:g} to {high:g} Hz is not inside the sweep")
    inside = (frequency > low) & (frequency < high)
    f = np.concatenate(([low], frequency[inside], [high]))
    s = np.interp(f, frequency, density)
    return float(np.trapezoid(s, f))


def fit_flicker(frequency, density, low, high):
    """White level S_w (V^2/Hz) and flicker coefficient K (V^2) of S = S_w + K / f over a range.

    The fit weighs every point by its own level, so the flicker end counts as much as the flat end.
    """
    frequency, density = _checked(frequency, density)
    inside = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(inside) < 4:
        raise DataError(f"fewer than four points between {low:g} and {high:g} Hz to fit")
    f, s = frequency[inside], density[inside]
    if np.any(s == 0):
        raise DataError("zero noise density in the fit range")
    design = np.column_stack((1 / s, 1 / (f * s)))
    (white, flicker), *_ = np.linalg.lstsq(design, np.ones_like(s), rcond=None)
    if white <= 0 or flicker < 0:
        raise DataError(f"the fit gives no white floor (S_w = {white:g}, K = {flicker:g})")
    return float(white), float(flicker)


def corner(frequency, density, level, above):
    """First frequency above `above` where the density falls to half of `level`."""
    frequency, density = _checked(frequency, density)
    candidates = np.nonzero((frequency > above) & (density <= level / 2))[0]
    if len(candidates) == 0:
        raise DataError(f"the density never falls to half of {level:g} V^2/Hz inside the sweep")
    k = candidates[0]
    # interpolate on log-log axes between the points around the fall
    x0, x1 = np.log(frequency[k - 1]), np.log(frequency[k])
    y0, y1 = np.log(density[k - 1]), np.log(density[k])
    return float(np.exp(x0 + (np.log(level / 2) - y0) * (x1 - x0) / (y1 - y0)))


def split(frequency, density, fit_range, band=BAND, osr=OSR, span=10.0):
    """In-band white (folded) and flicker power in V^2 of a summing-node noise density.

    At every frequency the density is shared between white and flicker in the ratio that the
    low-frequency fit gives, since both pass through the same loop. The white part is
    integrated up to `span` times the half-power corner.
    """
    frequency, density = _checked(frequency, density)
    white, flicker = fit_flicker(frequency, density, *fit_range)
    share = white / (white + flicker / frequency)
    limit = span * corner(frequency, density, white, fit_range[1])
    white_total = integrate(frequency, density * share, frequency[0], limit)
    flicker_band = integrate(frequency, density * (1 - share), *band)
    return {
        "white_folded": white_total / osr,
        "flicker_band": flicker_band,
        "white_total": white_total,
        "white_limit": limit,
        "white_level": white,
        "flicker_coefficient": flicker,
    }


def ktc_band(temp_c, capacitance, osr=OSR):
    """In-band kT/C power of the units and Ci1 for both sides and both phases, 4kT / (OSR Cs1)."""
    if capacitance <= 0 or not math.isfinite(capacitance):
        raise DataError(f"bad sampling capacitance {capacitance!r}")
    return 4 * BOLTZMANN * (temp_c + 273.15) / (osr * capacitance)


def rms_uv(power):
    """Root of a power in V^2, in microvolts."""
    if not math.isfinite(power) or power < 0:
        raise DataError(f"bad noise power {power!r}")
    return math.sqrt(power) * 1e6


# Quantizer core

SAMPLE_RATE = 1.024e6
LOOP = Loop()
QUANTIZER_GAIN = LOOP.k
PAIR_RATIO = LOOP.g
COEFFICIENTS = {name: getattr(LOOP, name) for name in ("a0", "a1", "a2", "c1", "c2")}


def read_capacitance(path):
    """Capacitance in F from the first row of an AC read-out (frequency, real part, imaginary part)."""
    path = Path(path)
    table = read_table(path)
    if table.shape[0] < 1 or table.shape[1] < 2 or not np.isfinite(table[0, 1]) or table[0, 1] <= 0:
        raise DataError(f"{path}: no capacitance")
    return float(table[0, 1])


def band_gain(numerator, denominator, band=BAND, rate=SAMPLE_RATE, points=4001):
    """Share of a unit-variance white sequence's power that a filter in z^-1 passes into `band`."""
    low, high = (2 * math.pi * f / rate for f in band)
    if not 0 <= low < high <= math.pi:
        raise DataError(f"band {band[0]:g} to {band[1]:g} Hz does not fit under {rate / 2:g} Hz")
    omega = np.linspace(low, high, points)
    delay = np.exp(-1j * omega)
    response = np.polyval(numerator[::-1], delay) / np.polyval(denominator[::-1], delay)
    return float(np.trapezoid(np.abs(response) ** 2, omega) / math.pi)


def loop_transfer(k=QUANTIZER_GAIN, coefficients=COEFFICIENTS):
    """NTF1 / STF of the modulator, from the quantizer input to the modulator input, in z^-1."""
    a0, a1, a2, c1, c2 = (coefficients[name] for name in ("a0", "a1", "a2", "c1", "c2"))
    numerator = np.array([1.0, -2.0, 1.0])
    denominator = np.array([1.0, k * a1 * c1 - 2, 1 - k * a1 * c1 + k * a2 * c1 * c2])
    # the STF is 1 - (1 - k a0) NTF1, so NTF1 / STF keeps NTF1's zeros over a new denominator
    return numerator, denominator - (1 - k * a0) * numerator


def quantizer_band(temp_c, top, dac, integrating, residue, k=QUANTIZER_GAIN, g=PAIR_RATIO, band=BAND):
    """In-band input-referred power in V^2 of the quantizer's kT/C, split into top plate and residue path.

    Every capacitance is one side's. Noise on the top plates adds to the sum ahead of the SAR.
    Noise on CRES passes the 4x pair, so it reaches the same point through g z^-1 over the
    noise-shaping pole. Both are then shaped by NTF1 and referred to the input through Ctop / Cdac,
    since the CDAC and the feedback DAC share VREFP and VREFN.
    """
    for name, value in (("Ctop", top), ("Cdac", dac), ("CINT", integrating), ("CRES", residue)):
        if not math.isfinite(value) or value <= 0:
            raise DataError(f"bad {name} {value!r}")
    kt = BOLTZMANN * (temp_c + 273.15)
    numerator, denominator = loop_transfer(k)
    referred = (top / dac) ** 2

    top_reset = 2 * kt / top
    top_power = top_reset * referred * band_gain(numerator, denominator, band)

    # CINT reset, its share with the floating top plate, then its merge into CRES
    total = integrating + top
    shared = kt * integrating / total**2 + kt * top / (integrating * total)
    a = integrating / (integrating + residue)
    rho = top / total
    merged = kt * integrating / (residue * (integrating + residue))
    residue_noise = 2 * (a**2 * shared + merged)
    path_numerator = np.convolve([0.0, g], numerator)
    path_denominator = np.convolve([1.0, -(1 - a - g * a * rho)], denominator)
    residue_power = residue_noise * referred * band_gain(path_numerator, path_denominator, band)

    return {
        "top": top_power,
        "residue": residue_power,
        "total": top_power + residue_power,
        "rho": rho,
        "a": a,
    }
