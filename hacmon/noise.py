"""Input-referred noise of the sampled integrators and the quantizer from .noise sweeps and kT/C."""

import math
from pathlib import Path

import numpy as np

from hacmon.model import Loop
from hacmon.spicedata import DataError, read_table

BOLTZMANN = 1.380649e-23
OSR = 64
BAND = (16.0, 8e3)

# a complete sweep ends with its density this far under the flat level, and with at most this
# share of the integral in a 1/f^2 tail past its end
END_LEVEL = 1e-3
END_TAIL = 0.01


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


def flicker_band(frequency, density, fit_range, band=BAND):
    """Flicker power in `band` (V^2) of a density, with the fit that splits it from the white part.

    At every frequency the density is shared between white and flicker in the ratio that the
    low-frequency fit gives, since both pass through the same network.
    """
    frequency, density = _checked(frequency, density)
    white, flicker = fit_flicker(frequency, density, *fit_range)
    share = white / (white + flicker / frequency)
    return {
        "flicker_band": integrate(frequency, density * (1 - share), *band),
        "white_share": share,
        "white_level": white,
        "flicker_coefficient": flicker,
    }


def complete(frequency, density, level):
    """Integral of a white density over the whole sweep, in V^2, failing if the sweep ends too early."""
    frequency, density = _checked(frequency, density)
    total = integrate(frequency, density, frequency[0], frequency[-1])
    if density[-1] > END_LEVEL * level:
        raise DataError(
            f"the density ends at {density[-1]:.3g} V^2/Hz, above {END_LEVEL:g} of its flat {level:.3g} V^2/Hz: "
            "the sweep stops short of a pole")
    tail = density[-1] * frequency[-1]
    if not total > 0 or tail > END_TAIL * total:
        raise DataError(f"a tail of {tail:.3g} V^2 past {frequency[-1]:g} Hz against {total:.3g} V^2 in the sweep")
    return total


def split(frequency, density, fit_range, band=BAND, osr=OSR):
    """In-band white (folded) and flicker power in V^2 of a charge-noise density.

    The white part is sampled once a cycle, so all of it folds into the Nyquist band and the band
    takes 1/OSR of it. It is integrated over the whole sweep with no cut-off: the charge follows the
    summing node only up to the switch-and-Cs pole, which ends it, and the sweep must reach past it.
    """
    parts = flicker_band(frequency, density, fit_range, band)
    white_total = complete(frequency, np.asarray(density, dtype=float) * parts["white_share"], parts["white_level"])
    return {
        "white_folded": white_total / osr,
        "flicker_band": parts["flicker_band"],
        "white_total": white_total,
        "white_level": parts["white_level"],
        "flicker_coefficient": parts["flicker_coefficient"],
    }


def ktc_band(temp_c, capacitance, osr=OSR):
    """In-band kT/C power of the units for both sides in the sampling phase, 2kT / (OSR Cs1).

    The sense pair's thermal noise is part of this kT/C. The integrating phase's switch noise is in
    the charge read by .noise.
    """
    if capacitance <= 0 or not math.isfinite(capacitance):
        raise DataError(f"bad sampling capacitance {capacitance!r}")
    return 2 * BOLTZMANN * (temp_c + 273.15) / (osr * capacitance)


def rms_uv(power):
    """Root of a power in V^2, in microvolts."""
    if not math.isfinite(power) or power < 0:
        raise DataError(f"bad noise power {power!r}")
    return math.sqrt(power) * 1e6


# Loop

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


def power_response(numerator, denominator, frequency, rate=SAMPLE_RATE):
    """|H|^2 of a filter in z^-1 at `frequency`."""
    delay = np.exp(-2j * math.pi * np.asarray(frequency, dtype=float) / rate)
    response = np.polyval(np.asarray(numerator)[::-1], delay) / np.polyval(np.asarray(denominator)[::-1], delay)
    return np.abs(response) ** 2


def band_gain(numerator, denominator, band=BAND, rate=SAMPLE_RATE, points=4001):
    """Share of a unit-variance white sequence's power that a filter in z^-1 passes into `band`."""
    if not 0 <= band[0] < band[1] <= rate / 2:
        raise DataError(f"band {band[0]:g} to {band[1]:g} Hz does not fit under {rate / 2:g} Hz")
    frequency = np.linspace(band[0], band[1], points)
    return float(np.trapezoid(power_response(numerator, denominator, frequency, rate), frequency) * 2 / rate)


def loop_transfer(k=QUANTIZER_GAIN, coefficients=COEFFICIENTS):
    """NTF1 / STF of the modulator, from the quantizer input to the modulator input, in z^-1."""
    a0, a1, a2, c1, c2 = (coefficients[name] for name in ("a0", "a1", "a2", "c1", "c2"))
    numerator = np.array([1.0, -2.0, 1.0])
    denominator = np.array([1.0, k * a1 * c1 - 2, 1 - k * a1 * c1 + k * a2 * c1 * c2])
    # the STF is 1 - (1 - k a0) NTF1, so NTF1 / STF keeps NTF1's zeros over a new denominator
    return numerator, denominator - (1 - k * a0) * numerator


def int2_transfer(loop=LOOP):
    """From a charge error at int2's input, in y1's units, to the modulator input, in z^-1.

    The error enters the sum through a2 c2 I and the input through a0 + a1 c1 I + a2 c1 c2 I^2, with
    I = z^-1 / (1 - z^-1), so their ratio is about (1 - z^-1) / c1 in band. Neither k nor the noise
    shaping of the quantizer moves it, since both act on the sum alone.
    """
    a0, a1, a2, c1, c2 = (getattr(loop, name) for name in ("a0", "a1", "a2", "c1", "c2"))
    numerator = np.array([0.0, a2 * c2, -a2 * c2])
    denominator = np.array([a0, a1 * c1 - 2 * a0, a0 - a1 * c1 + a2 * c1 * c2])
    return numerator, denominator


def int2_band(temp_c, frequency, density, capacitance, fit_range, loop=LOOP, band=BAND, rate=SAMPLE_RATE):
    """In-band input-referred power in V^2 of int2's charge noise and of Cs2's kT/C in the sampling phase.

    `density` is int2's charge noise over Cs2 in its integrating phase. Its white part and the
    sampling kT/C are white once a sample; its flicker part is weighed by the transfer in band.
    """
    if not math.isfinite(capacitance) or capacitance <= 0:
        raise DataError(f"bad Cs2 {capacitance!r}")
    frequency, density = _checked(frequency, density)
    parts = flicker_band(frequency, density, fit_range, band)
    white_total = complete(frequency, density * parts["white_share"], parts["white_level"])
    sampled = white_total + 2 * BOLTZMANN * (temp_c + 273.15) / capacitance

    numerator, denominator = int2_transfer(loop)
    white = sampled * band_gain(numerator, denominator, band, rate)
    weighted = density * (1 - parts["white_share"]) * power_response(numerator, denominator, frequency, rate)
    flicker = integrate(frequency, weighted, *band)
    return {"white": white, "flicker": flicker, "total": white + flicker, "sampled": sampled}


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
