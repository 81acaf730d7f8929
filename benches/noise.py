"""Input-referred in-band noise of the first integrator and the quantizer, an estimate from .noise plus kT/C."""

import numpy as np

from hacmon import bench, noise
from hacmon.spicedata import DataError, read_wrdata

FIT_RANGE = (100.0, 1e5)
SENSE_OHMS = 20e3


def measure():
    folder = bench.run_folder()
    temp_c = bench.parameter("temp")

    summing = read_wrdata(folder / "noise_sum.dat", ["onoise"])
    parts = noise.split(summing["time"], summing["onoise"] ** 2, FIT_RANGE)

    cs1 = noise.read_capacitance(folder / "noise_cs1.dat")
    ktc = noise.ktc_band(temp_c, cs1)

    sense = read_wrdata(folder / "noise_sense.dat", ["onoise"])
    sense_power = noise.integrate(sense["time"], sense["onoise"] ** 2, *noise.BAND)
    # rppd must make thermal noise in .noise; a silent model would pass this row unearned
    expected = 4 * noise.BOLTZMANN * (temp_c + 273.15) * SENSE_OHMS * (noise.BAND[1] - noise.BAND[0])
    if sense_power < 0.25 * expected:
        raise DataError(f"the sense pair gives {sense_power:.3g} V^2 in band, far below its 4kTR of {expected:.3g} V^2")

    top = noise.read_capacitance(folder / "noise_ctop.dat")
    dac = noise.read_capacitance(folder / "noise_cdac.dat")
    residue = noise.read_capacitance(folder / "noise_cres.dat")
    merged = noise.read_capacitance(folder / "noise_cmerge.dat")
    if merged <= residue:
        raise DataError(f"CRES with CINT reads {merged:.4g} F, not above CRES alone at {residue:.4g} F")
    quantizer = noise.quantizer_band(temp_c, top, dac, merged - residue, residue)

    total = ktc + parts["white_folded"] + parts["flicker_band"] + sense_power + quantizer["total"]
    print("note: in_uvrms is an estimate from .noise of the integrating phase plus kT/C of the units, Ci1 and the quantizer")
    print("note: quantizer_uvrms is an estimate from kT/C of the extracted quantizer's top plates, CINT and CRES through the NTF")
    return {
        "in_uvrms": noise.rms_uv(total),
        "kt_c_uvrms": noise.rms_uv(ktc),
        "ota_white_uvrms": noise.rms_uv(parts["white_folded"]),
        "ota_flicker_uvrms": noise.rms_uv(parts["flicker_band"]),
        "sense_uvrms": noise.rms_uv(sense_power),
        "quantizer_uvrms": noise.rms_uv(quantizer["total"]),
        "quantizer_top_uvrms": noise.rms_uv(quantizer["top"]),
        "quantizer_residue_uvrms": noise.rms_uv(quantizer["residue"]),
        "cs1_pf": cs1 * 1e12,
        "ctop_ff": top * 1e15,
        "cdac_ff": dac * 1e15,
        "cint_ff": (merged - residue) * 1e15,
        "cres_ff": residue * 1e15,
        "white_nv_rthz": np.sqrt(parts["white_level"]) * 1e9,
    }


if __name__ == "__main__":
    bench.main(measure)
