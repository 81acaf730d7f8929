"""The modulator as built: the loop of hacmon.model with the blocks' own parameters at one corner."""

import math
from dataclasses import dataclass, field, fields, replace

import numpy as np

from hacmon import spectrum
from hacmon.model import RESET, quantize
from hacmon.spicedata import DataError

UNITS = 15
OSR = 64
FULL_SCALE_V = 0.6


@dataclass
class Blocks:
    """Parameters of one corner or one mismatch sample, in full-scale units unless named otherwise."""

    # quantizer in the running loop (nsq_loop)
    k_a1: float = 1.5
    k_a2: float = 1.5
    k_a0: float = 0.75
    g: float = 4.0
    rho: float = 0.78
    a: float = 0.25

    # integrators: capacitor ratios, DC gain and feedback factor of each OTA's loop, the share left
    # unsettled at the end of the integrating window, and the output swing
    c1: float = 1.0
    c2: float = 0.5
    gain1_db: float = math.inf
    gain2_db: float = math.inf
    beta1: float = 0.36
    beta2: float = 0.5
    unsettled1: float = 0.0
    unsettled2: float = 0.0
    swing1: float = 2.0
    swing2: float = 2.0

    # DAC units, each over the mean of its side
    units_p: tuple = (1.0,) * UNITS
    units_n: tuple = (1.0,) * UNITS

    # offsets: the comparator's referred to the quantizer input, ota1's referred to the modulator input
    cmp_offset_fs: float = 0.0
    ota1_offset_fs: float = 0.0

    # input-referred in-band noise terms at the corner's temperature, uVrms
    noise_uvrms: dict = field(default_factory=dict)

    # held input against tracked input, lowest power first
    input_poly: tuple = (0.0, 1.0)

    levels: int = 16
    overload_run: int | None = 10

    def check(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if isinstance(value, float) and math.isnan(value):
                raise DataError(f"block parameter {item.name} is not a number")
        if len(self.units_p) != UNITS or len(self.units_n) != UNITS:
            raise DataError(f"the DAC needs {UNITS} units a side")
        if min(self.units_p + self.units_n) <= 0:
            raise DataError("a DAC unit is not positive")
        for name, value in self.noise_uvrms.items():
            if not value >= 0:
                raise DataError(f"noise term {name} is {value}")
        return self


def with_quantizer_gain(blocks, k, built=3.0):
    """The same blocks with the quantizer gain moved from the built 3 to k (k = 4 is the textbook loop)."""
    scale = k / built
    return replace(blocks, k_a1=blocks.k_a1 * scale, k_a2=blocks.k_a2 * scale, k_a0=blocks.k_a0 * scale)


def leak(c, gain_db):
    """Pole of a delaying SC integrator whose OTA has finite DC gain."""
    return 1.0 - c / 10 ** (gain_db / 20)


def integrator_gain(c, gain_db, beta, unsettled):
    """Charge passed per sample, with the finite-gain error and the part left unsettled."""
    return c * (1.0 - 1.0 / (10 ** (gain_db / 20) * beta)) * (1.0 - unsettled)


def input_sigma_fs(blocks):
    """Per-sample sigma in FS of white noise whose in-band part equals the sum of the noise terms."""
    band_v = 1e-6 * math.sqrt(sum(value ** 2 for value in blocks.noise_uvrms.values()))
    return band_v * math.sqrt(OSR) / FULL_SCALE_V


def dac_levels(blocks):
    """Each unit's weight in the differential feedback, mean 1 over the 15."""
    weights = 0.5 * (np.asarray(blocks.units_p) + np.asarray(blocks.units_n))
    return weights / np.mean(weights)


def held(blocks, u):
    """The input as the units hold it."""
    return np.polynomial.polynomial.polyval(np.asarray(u, dtype=float), blocks.input_poly)


def simulate(blocks, u, seed=1):
    """Codes and states for input samples u (FS, one record); seeded input noise and DWA as ctrl has it.

    Returns "codes" (RESET for a sample spent in reset), "y1", "y2", "w" as sample n reads them, and
    "dac", the feedback that each code gave.
    """
    blocks.check()
    u = np.asarray(u, dtype=float)
    if u.ndim != 1:
        raise DataError("simulate takes one record")
    count = len(u)
    noise = np.random.default_rng(seed).normal(0.0, input_sigma_fs(blocks), count)
    inputs = held(blocks, u) + blocks.ota1_offset_fs + noise

    weights = dac_levels(blocks)
    p1, p2 = leak(blocks.c1, blocks.gain1_db), leak(blocks.c2, blocks.gain2_db)
    b1 = integrator_gain(blocks.c1, blocks.gain1_db, blocks.beta1, blocks.unsettled1)
    b2 = integrator_gain(blocks.c2, blocks.gain2_db, blocks.beta2, blocks.unsettled2)
    top = blocks.levels - 1
    offset = blocks.cmp_offset_fs

    codes = np.zeros(count, dtype=int)
    y1s, y2s, ws, dacs = (np.zeros(count) for _ in range(4))
    y1 = y2 = w = 0.0
    pointer = 0
    run = 0
    pending = False

    for n in range(count):
        y1s[n], y2s[n], ws[n] = y1, y2, w
        if pending:
            codes[n] = RESET
            y1 = y2 = w = 0.0
            run = 0
            pending = False
            continue

        # quantizer on the shared top plate
        s = blocks.k_a1 * y1 + blocks.k_a2 * y2 + blocks.k_a0 * u[n]
        code = quantize(s + blocks.g * w + offset, blocks.levels)
        v = (2.0 * code - top) / top
        w = (1 - blocks.a) * w + blocks.a * blocks.rho * (s - v)

        # data-weighted averaging: code units from the pointer on go to the positive reference
        chosen = (np.arange(UNITS) - pointer) % UNITS < code
        dac = (np.sum(weights[chosen]) - np.sum(weights[~chosen])) / UNITS
        pointer = (pointer + code) % UNITS

        # integrators, y2 taking y1 before its update
        y2 = min(max(p2 * y2 + b2 * y1, -blocks.swing2), blocks.swing2)
        y1 = min(max(p1 * y1 + b1 * (inputs[n] - dac), -blocks.swing1), blocks.swing1)

        codes[n], dacs[n] = code, dac
        run = run + 1 if code in (0, top) else 0
        pending = blocks.overload_run is not None and run >= blocks.overload_run

    return {"codes": codes, "y1": y1s, "y2": y2s, "w": ws, "dac": dacs}


def transfer_functions(blocks):
    """NTF and STF of the linearised loop (quantizer gain 1), as numerator and denominator in z^-1."""
    b1 = integrator_gain(blocks.c1, blocks.gain1_db, blocks.beta1, blocks.unsettled1)
    b2 = integrator_gain(blocks.c2, blocks.gain2_db, blocks.beta2, blocks.unsettled2)
    p1, p2 = leak(blocks.c1, blocks.gain1_db), leak(blocks.c2, blocks.gain2_db)
    ka1, ka2, ka0, g, a, rho = blocks.k_a1, blocks.k_a2, blocks.k_a0, blocks.g, blocks.a, blocks.rho

    # states y1, y2, w; v = ka1 y1 + ka2 y2 + g w + ka0 u + e
    out = np.array([ka1, ka2, g])
    state = np.array([[p1, 0.0, 0.0], [b2, p2, 0.0], [0.0, 0.0, 1 - a]])
    # feedback of v into each state, and the residue s - v = -(g w + e) into w
    feedback = np.array([-b1, 0.0, 0.0])
    state = state + np.outer(feedback, out)
    state[2, 2] -= a * rho * g
    from_e = feedback + np.array([0.0, 0.0, -a * rho])
    from_u = np.array([b1, 0.0, 0.0]) + feedback * ka0

    def response(b, d):
        # H(z) = c (zI - A)^-1 b + d, as polynomials in z, then in z^-1 (same coefficients)
        den = np.poly(state)
        num = np.poly(state - np.outer(b, out)) - den + d * den
        return np.real(num), np.real(den)

    return {"ntf": response(from_e, 1.0), "stf": response(from_u, ka0)}


def polynomial_text(coefficients):
    return " ".join(f"{value:+.4f}" for value in coefficients)


# SNDR tone: HD2 and HD3 of a tone near 1 kHz lie in the band
TONE_HZ = 1e3
AMPLITUDE_DBFS = -1.0
SMALL_DBFS = -60.0
HARMONIC_FLOOR_DBC = -200.0


def harmonics_dbc(blocks, amplitude_fs):
    """HD2 and HD3 that the input polynomial gives a sine of `amplitude_fs`, in dBc."""
    p = list(blocks.input_poly) + [0.0] * 4
    fundamental = abs(p[1] * amplitude_fs + 0.75 * p[3] * amplitude_fs ** 3)
    second = abs(0.5 * p[2] * amplitude_fs ** 2 + 0.5 * p[4] * amplitude_fs ** 4)
    third = abs(0.25 * p[3] * amplitude_fs ** 3)

    # a term the polynomial lacks reads at the floor rather than minus infinity
    def dbc(part):
        return max(20 * math.log10(part / fundamental), HARMONIC_FLOOR_DBC) if part > 0 else HARMONIC_FLOOR_DBC

    return dbc(second), dbc(third)


def tone_record(blocks, amplitude_dbfs, seed):
    """Spectrum and states of a coherent tone; fails if the loop spent a sample in reset."""
    _, cycles = spectrum.coherent_frequency(TONE_HZ)
    u = spectrum.tone(cycles, 10 ** (amplitude_dbfs / 20))
    result = simulate(blocks, u, seed)
    resets = int(np.count_nonzero(result["codes"] == RESET))
    if resets:
        raise DataError(f"the loop overloaded at {amplitude_dbfs} dBFS: {resets} samples in reset")
    return spectrum.analyse_codes(result["codes"], cycles), cycles, result


def flat_band_sndr(codes, cycles):
    """SNDR of the codes themselves in a flat 0 to 8 kHz band, with no decimator droop on the noise."""
    record = np.asarray(codes[-spectrum.WORDS * spectrum.FACTOR:], dtype=float)
    levels = (2.0 * record - (spectrum.LEVELS - 1)) / (spectrum.LEVELS - 1)
    return spectrum.analyse(levels, cycles, word_rate=spectrum.RATE).sndr_db


def performance(blocks, seed=1):
    """SNDR at -1 dBFS and dynamic range through the sinc3 decimator, with what the model applied."""
    large, cycles, states = tone_record(blocks, AMPLITUDE_DBFS, seed)
    small, _, _ = tone_record(blocks, SMALL_DBFS, seed)
    hd2, hd3 = harmonics_dbc(blocks, 10 ** (AMPLITUDE_DBFS / 20))
    functions = transfer_functions(blocks)
    return {
        "sndr_db": large.sndr_db,
        "sndr_flat_db": flat_band_sndr(states["codes"], cycles),
        "dr_db": spectrum.dynamic_range_db(small),
        "signal_dbfs": large.signal_dbfs,
        "out_hd2_dbc": large.hd2_dbc,
        "out_hd3_dbc": large.hd3_dbc,
        "input_hd2_dbc": hd2,
        "input_hd3_dbc": hd3,
        "y1_peak_fs": float(np.max(np.abs(states["y1"]))),
        "y2_peak_fs": float(np.max(np.abs(states["y2"]))),
        "noise_sigma_fs": input_sigma_fs(blocks),
        "ntf": functions["ntf"],
        "stf": functions["stf"],
    }
