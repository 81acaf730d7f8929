"""Input-referred in-band noise of the first integrator, an estimate from .noise plus kT/C."""

import numpy as np

from hacmon import bench, noise
from hacmon.spicedata import DataError, read_wrdata

FIT_RANGE = (100.0, 1e5)
SENSE_OHMS = 20e3


def sampling_capacitance(path):
    """Cs1 from the first row of the AC read-out (frequency, real part, imaginary part)."""
    if not path.is_file():
        raise DataError(f"{path}: no such data file")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise DataError(f"{path}: unreadable data ({error})") from None
    if table.shape[0] < 1 or table.shape[1] < 2 or not np.isfinite(table[0, 1]) or table[0, 1] <= 0:
        raise DataError(f"{path}: no capacitance")
    return float(table[0, 1])


def measure():
    folder = bench.run_folder()
    temp_c = bench.parameter("temp")

    summing = read_wrdata(folder / "noise_sum.dat", ["onoise"])
    parts = noise.split(summing["time"], summing["onoise"] ** 2, FIT_RANGE)

    cs1 = sampling_capacitance(folder / "noise_cs1.dat")
    ktc = noise.ktc_band(temp_c, cs1)

    sense = read_wrdata(folder / "noise_sense.dat", ["onoise"])
    sense_power = noise.integrate(sense["time"], sense["onoise"] ** 2, *noise.BAND)
    # rppd must make thermal noise in .noise; a silent model would pass this row unearned
    expected = 4 * noise.BOLTZMANN * (temp_c + 273.15) * SENSE_OHMS * (noise.BAND[1] - noise.BAND[0])
    if sense_power < 0.25 * expected:
        raise DataError(f"the sense pair gives {sense_power:.3g} V^2 in band, far below its 4kTR of {expected:.3g} V^2")

    total = ktc + parts["white_folded"] + parts["flicker_band"] + sense_power
    print("note: in_uvrms is an estimate from .noise of the integrating phase plus kT/C of the units and Ci1")
    return {
        "in_uvrms": noise.rms_uv(total),
        "kt_c_uvrms": noise.rms_uv(ktc),
        "ota_white_uvrms": noise.rms_uv(parts["white_folded"]),
        "ota_flicker_uvrms": noise.rms_uv(parts["flicker_band"]),
        "sense_uvrms": noise.rms_uv(sense_power),
        "cs1_pf": cs1 * 1e12,
        "white_nv_rthz": np.sqrt(parts["white_level"]) * 1e9,
    }


if __name__ == "__main__":
    bench.main(measure)
