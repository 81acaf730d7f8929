"""Input-referred noise of a sampled integrator from a .noise sweep.

The noise at the summing node of the first integrator, taken in its integrating phase, is
split into a white and a flicker part. The white part is sampled once a cycle, so all of it
up to and past the loop bandwidth folds into the Nyquist band, and the band takes 1/OSR of it.
The flicker part is slow and is integrated only over the signal band.

We stop the white integral at ten times the loop's half-power corner. A single-pole loop keeps
94% of its noise below that, and what lies above is the thermal noise of switches and wires
against the capacitors, which the kT/C term already counts.
"""

import math

import numpy as np

from hacmon.spicedata import DataError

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
