"""Loop gain from a two-run Tian probe, and its phase margin."""

import math
from pathlib import Path

import numpy as np

from hacmon.spicedata import DataError, read_table


def read_complex_wrdata(path, names):
    """Return {"frequency": f, name: complex values} from a wrdata file of AC vectors.

    For complex vectors wrdata writes the scale, the real part and the imaginary part, so a
    file of n vectors has 3n columns.
    """
    path = Path(path)
    table = read_table(path)
    if table.shape[0] < 2 or table.shape[1] != 3 * len(names):
        raise DataError(f"{path}: {table.shape} values, expected 3 columns for each of {len(names)} vectors")
    if not np.all(np.isfinite(table)):
        raise DataError(f"{path}: non-finite values")

    frequency = table[:, 0]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise DataError(f"{path}: frequency is not positive and increasing")
    data = {"frequency": frequency}
    for index, name in enumerate(names):
        data[name] = table[:, 3 * index + 1] + 1j * table[:, 3 * index + 2]
    return data


def tian(v_driver, v_load, i_driver):
    """Loop gain T from the two runs of a Tian probe.

    The probe is a voltage source from the driving side to the loaded side of the break and a
    unit current source into the loaded side. Run 1 excites the voltage source and gives the
    voltages on both sides; run 2 excites the current source and gives the part of the unit
    current that flows into the driving side.

        Tv = -v_driver / v_load          Ti = i_driver / (1 - i_driver)
        T  = (Tv Ti - 1) / (Tv + Ti + 2)
    """
    v_driver = np.asarray(v_driver, dtype=complex)
    v_load = np.asarray(v_load, dtype=complex)
    i_driver = np.asarray(i_driver, dtype=complex)
    if not (v_driver.shape == v_load.shape == i_driver.shape):
        raise DataError("probe vectors differ in length")
    if np.any(v_load == 0) or np.any(i_driver == 1):
        raise DataError("probe data divides by zero")

    tv = -v_driver / v_load
    ti = i_driver / (1 - i_driver)
    return (tv * ti - 1) / (tv + ti + 2)


def margins(frequency, loop):
    """Unity-gain frequency, phase margin in degrees and peak gain in dB of a loop gain.

    The loop gain is positive at low frequency for negative feedback, so the phase margin is
    180 degrees plus its phase where its magnitude first falls through one. The peak is taken
    below that crossing, because a bench's DC helpers may lower the first decade or two.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if frequency.shape != loop.shape or len(frequency) < 2:
        raise DataError("frequency and loop gain must be equal-length vectors")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loop))):
        raise DataError("non-finite loop gain")
    if np.any(np.diff(frequency) <= 0):
        raise DataError("frequency is not increasing")

    magnitude_db = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    below = np.nonzero(magnitude_db < 0)[0]
    if magnitude_db[0] <= 0 or len(below) == 0:
        raise DataError("the loop gain does not cross unity inside the sweep")
    k = below[0]

    # interpolate on log frequency between the points around the crossing
    share = magnitude_db[k - 1] / (magnitude_db[k - 1] - magnitude_db[k])
    log_f = math.log10(frequency[k - 1]) + share * (math.log10(frequency[k]) - math.log10(frequency[k - 1]))
    phase_at_unity = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return {
        "ugf_hz": 10 ** log_f,
        "pm_deg": 180 + phase_at_unity,
        "peak_db": float(np.max(magnitude_db[:k])),
    }


def integrator_figures(path, beta_at_hz=1e3):
    """Phase margin, unity-gain frequency, feedback factor and DC gain of an integrator's loop from the
    probe read-out (va, vb, vsum, vout, idrv) of its bench."""
    data = read_complex_wrdata(path, ["va", "vb", "vsum", "vout", "idrv"])
    frequency = data["frequency"]
    found = margins(frequency, tian(data["va"], data["vb"], data["idrv"]))

    # the feedback factor is the capacitive divider from the outputs to the summing nodes
    index = int(np.argmin(np.abs(np.log(frequency / beta_at_hz))))
    beta = abs(data["vsum"][index] / data["vout"][index])
    return {
        "pm_deg": found["pm_deg"],
        "ugf_mhz": found["ugf_hz"] / 1e6,
        "beta": beta,
        "a0_db": found["peak_db"] - 20 * np.log10(beta),
    }
