"""Block parameters of the modulator model from the block benches' records."""

import math
import re

import numpy as np

from hacmon import held, quantizer_meas
from hacmon.spicedata import DataError

FULL_SCALE_V = 0.6
TICK = 1 / 16.384e6
SAMPLE = 16 * TICK
LEVELS = 16
UNITS = 15

# int1 and int2 integrate from tick 8.5 to the end of the sample
WINDOW = 7.5 * TICK

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def figures(text, names=None):
    """The `name = number` lines of a bench's output, or only those of `names` (a simulator's log)."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or (names is not None and match.group(1) not in names):
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise DataError(f"figure {match.group(1)} reads {match.group(2)!r}, not a number") from None
        if not math.isfinite(value):
            raise DataError(f"figure {match.group(1)} is not finite")
        found[match.group(1)] = value
    return found


def pick(found, names, source):
    """The named figures of one bench, failing on any that it did not print."""
    missing = [name for name in names if name not in found]
    if missing:
        raise DataError(f"{source} printed no {', '.join(missing)}")
    return {name: found[name] for name in names}


def within(name, value, low, high):
    """`value`, or a DataError when it lies outside [low, high]."""
    if not (isinstance(value, (int, float)) and math.isfinite(value)):
        raise DataError(f"{name} is not a number")
    if not low <= value <= high:
        raise DataError(f"{name} = {value:.6g} lies outside its sane range {low:g} to {high:g}")
    return value


def unsettled_share(ugf_hz, window=WINDOW):
    """Share of a step left at the end of the window, the closed loop taken as one pole at the unity-gain frequency."""
    if not ugf_hz > 0:
        raise DataError(f"unity-gain frequency {ugf_hz} Hz")
    return math.exp(-2 * math.pi * ugf_hz * window)


def capacitances(table):
    """Cs1, Ci1, Cs2 and Ci2 from one row of the model_caps AC read-out (frequency, real and imaginary part)."""
    table = np.asarray(table, dtype=float)
    if table.shape != (1, 12) or not np.all(np.isfinite(table)):
        raise DataError(f"capacitance read-out of shape {table.shape}, expected one row of four AC vectors")
    values = dict(zip(("cs1", "ci1", "cs2", "ci2"), table[0, 1::3]))
    for name, value in values.items():
        if not value > 0:
            raise DataError(f"{name} reads {value:.4g} F")
    return values


def swings(table):
    """Each OTA's clipping level in FS: the smaller output magnitude of its two overdriven operating points."""
    table = np.asarray(table, dtype=float)
    if table.shape != (1, 8) or not np.all(np.isfinite(table)):
        raise DataError(f"swing read-out of shape {table.shape}, expected one row of four vectors")
    high1, low1, high2, low2 = table[0, 1::2]
    result = {}
    for name, high, low in (("swing1", high1, low1), ("swing2", high2, low2)):
        if not high * low < 0:
            raise DataError(f"{name}: the overdriven outputs {high:.4g} and {low:.4g} V do not have opposite signs")
        result[name] = min(abs(high), abs(low)) / FULL_SCALE_V
    return result


def held_inputs(time, data, samples, track=7.45 * TICK, hold=8.45 * TICK, stepped=10.0 * TICK):
    """Held input in FS (tracked plus the held-charge error) of each listed sample of a held record.

    Each island's attenuation is read from the DAC step of every sample, and the mean of those readings
    is used at every level. The step moves a different set of units at each level, so with mismatched
    units the plain mean of the bottom plates misweights the step by about 0.1%, which would put a
    pattern of about 100 uV into the held inputs.
    """
    time = np.asarray(time, dtype=float)
    moments = [(sample * SAMPLE + track, sample * SAMPLE + hold, sample * SAMPLE + stepped) for sample in samples]
    if not moments:
        raise DataError("no sample to read")
    attenuations = {"p": [], "n": []}
    for moment in moments:
        held.check_phases(time, data, moment[0], moment[1])
        for side in attenuations:
            attenuations[side].append(held.island_error(time, data[f"top{side}"], data[f"bot{side}"], *moment)[1])
    attenuation = {side: float(np.mean(values)) for side, values in attenuations.items()}

    def at(name, when):
        return float(np.interp(when, time, data[name]))

    values = []
    for track_at, hold_at, _ in moments:
        error = 0.0
        for side, sign in (("p", 1.0), ("n", -1.0)):
            bottom_move = at(f"bot{side}", hold_at) - at(f"bot{side}", track_at)
            top_move = at(f"top{side}", hold_at) - at(f"top{side}", track_at)
            error += sign * (bottom_move - top_move / attenuation[side])
        tracked = (at("botp", track_at) - at("topp", track_at)) - (at("botn", track_at) - at("topn", track_at))
        values.append((tracked + error) / FULL_SCALE_V)
    return np.array(values)


def input_polynomial(levels, held_fs, order=3):
    """Least-squares polynomial of held input against level, lowest power first, and its rms residual in FS."""
    levels = np.asarray(levels, dtype=float)
    held_fs = np.asarray(held_fs, dtype=float)
    if levels.shape != held_fs.shape or levels.ndim != 1:
        raise DataError("levels and held inputs differ in shape")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(held_fs))):
        raise DataError("a held input is not a number")
    if len(np.unique(levels)) < order + 2:
        raise DataError(f"{len(np.unique(levels))} distinct levels cannot check a fit of order {order}")
    if levels.min() > -0.99 or levels.max() < 0.99:
        raise DataError(f"levels span {levels.min():.3g} to {levels.max():.3g} FS, not -FS to +FS")
    coefficients = np.polynomial.polynomial.polyfit(levels, held_fs, order)
    residual = held_fs - np.polynomial.polynomial.polyval(levels, coefficients)
    return tuple(float(value) for value in coefficients), float(np.sqrt(np.mean(residual ** 2)))


def referred_offset(trip_v, lsb_v, levels=LEVELS):
    """Comparator trip point as an offset of the quantizer's sum s, in FS of s.

    The comparator reads minus the sum on the top plate and one CDAC step is 2 / (levels - 1) of s,
    so a trip point t above zero makes the quantizer see s - t / (step volts per FS of s).
    """
    if not lsb_v > 0:
        raise DataError(f"CDAC step {lsb_v} V")
    return -trip_v * 2 / ((levels - 1) * lsb_v)


def unit_weights(values, units=UNITS):
    """Each DAC unit over the mean of its side."""
    values = np.asarray(list(values), dtype=float)
    if len(values) != units:
        raise DataError(f"{len(values)} DAC units, expected {units}")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise DataError("a DAC unit reads no capacitance")
    return tuple(float(value) for value in values / np.mean(values))


def pair_ratio_with_offset(conversion_list, trip_v, span_v=5e-3, step_v=0.1e-3):
    """Bounds of g that the loop's decisions allow with the comparator offset as a second unknown.

    The loop's offset is not the bench's trip point (the pairs see floating nodes there), so offsets
    from trip_v - span_v to trip_v + span_v are tried. Those that the fewest strobes contradict are
    kept, and g spans every interval that pair_ratio_bounds gives with one of them. Returns g's low
    and high ends, the kept offsets' low and high ends, and the number of contradicting strobes.
    """
    if not conversion_list:
        raise DataError("no conversion to bound the pair ratio")
    rows = []
    for offset in trip_v + np.arange(-span_v, span_v + 0.5 * step_v, step_v):
        # CMP rises when (TOPN - TOPP) + g (RESN - RESP) exceeds the offset
        shifted = [{**c, "trial_tops": [top + offset for top in c["trial_tops"]]} for c in conversion_list]
        try:
            low, high, misfits = quantizer_meas.pair_ratio_bounds(shifted)
        except quantizer_meas.MeasurementError as error:
            raise DataError(str(error)) from None
        rows.append((float(offset), low, high, misfits))
    fewest = min(row[3] for row in rows)
    kept = [row for row in rows if row[3] == fewest]
    return (min(row[1] for row in kept), max(row[2] for row in kept),
            min(row[0] for row in kept), max(row[0] for row in kept), fewest)
