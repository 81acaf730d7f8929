"""Input-referred in-band noise of the integrators, the sense pair and the quantizer, an estimate from .noise plus kT/C."""

import numpy as np

from hacmon import bench, noise
from hacmon.spicedata import DataError, read_table, read_wrdata

FIT_RANGE = (100.0, 1e5)
HALF_SCALE_V = 0.3


def read_settings(path):
    """Top-plate weight and replica voltage and current that the deck set after its read-outs."""
    table = read_table(path)
    if table.shape != (1, 6) or not np.all(np.isfinite(table)):
        raise DataError(f"{path}: expected one row of three values")
    return {"weight": float(table[0, 1]), "volts": float(table[0, 3]), "amps": float(table[0, 5])}


def measure():
    folder = bench.run_folder()
    temp_c = bench.parameter("temp")
    kt = noise.BOLTZMANN * (temp_c + 273.15)

    # int1
    cs1 = noise.read_capacitance(folder / "noise_cs1.dat")
    parasitic = noise.read_capacitance(folder / "noise_cpar.dat")
    settings = read_settings(folder / "noise_set.dat")
    if abs(settings["weight"] - parasitic / cs1) > 1e-3 * parasitic / cs1:
        raise DataError(f"the top plates were weighted by {settings['weight']:.5g}, not Cpar / Cs1 = {parasitic / cs1:.5g}")
    charge = read_wrdata(folder / "noise_int1.dat", ["onoise"])
    parts = noise.split(charge["time"], charge["onoise"] ** 2, FIT_RANGE)
    ktc = noise.ktc_band(temp_c, cs1)

    # int2
    cs2 = noise.read_capacitance(folder / "noise_cs2.dat")
    second = read_wrdata(folder / "noise_int2.dat", ["onoise"])
    int2 = noise.int2_band(temp_c, second["time"], second["onoise"] ** 2, cs2, FIT_RANGE)

    # sense pair under the half-scale current
    if abs(settings["volts"] - HALF_SCALE_V) > 0.01 * HALF_SCALE_V:
        raise DataError(f"the sense pair carries {settings['volts']:.4g} V, not half scale")
    sense = read_wrdata(folder / "noise_sense.dat", ["onoise"])
    sense_parts = noise.flicker_band(sense["time"], sense["onoise"] ** 2, FIT_RANGE)
    # rppd must make thermal noise in .noise; a silent model would pass this row unearned
    expected = 4 * kt * settings["volts"] / settings["amps"]
    if sense_parts["white_level"] < 0.25 * expected:
        raise DataError(
            f"the sense pair's white level is {sense_parts['white_level']:.3g} V^2/Hz, far below its 4kTR of {expected:.3g}")

    # quantizer
    top = noise.read_capacitance(folder / "noise_ctop.dat")
    dac = noise.read_capacitance(folder / "noise_cdac.dat")
    residue = noise.read_capacitance(folder / "noise_cres.dat")
    merged = noise.read_capacitance(folder / "noise_cmerge.dat")
    if merged <= residue:
        raise DataError(f"CRES with CINT reads {merged:.4g} F, not above CRES alone at {residue:.4g} F")
    quantizer = noise.quantizer_band(temp_c, top, dac, merged - residue, residue)

    total = ktc + parts["white_folded"] + parts["flicker_band"] + sense_parts["flicker_band"] + int2["total"] + quantizer["total"]
    print("note: in_uvrms is an estimate from .noise of the integrating phase plus kT/C of the sampling phase")
    print("note: ota_white_uvrms is the white charge noise through int1's integrating switches, ota1's and the switches' own")
    return {
        "in_uvrms": noise.rms_uv(total),
        "kt_c_uvrms": noise.rms_uv(ktc),
        "ota_white_uvrms": noise.rms_uv(parts["white_folded"]),
        "ota_flicker_uvrms": noise.rms_uv(parts["flicker_band"]),
        "sense_flicker_uvrms": noise.rms_uv(sense_parts["flicker_band"]),
        "int2_uvrms": noise.rms_uv(int2["total"]),
        "quantizer_uvrms": noise.rms_uv(quantizer["total"]),
        "quantizer_top_uvrms": noise.rms_uv(quantizer["top"]),
        "quantizer_residue_uvrms": noise.rms_uv(quantizer["residue"]),
        "cs1_pf": cs1 * 1e12,
        "cpar_ff": parasitic * 1e15,
        "cs2_ff": cs2 * 1e15,
        "ctop_ff": top * 1e15,
        "cdac_ff": dac * 1e15,
        "cint_ff": (merged - residue) * 1e15,
        "cres_ff": residue * 1e15,
        "white_nv_rthz": np.sqrt(parts["white_level"]) * 1e9,
        "sense_current_ua": settings["amps"] * 1e6,
    }


if __name__ == "__main__":
    bench.main(measure)
