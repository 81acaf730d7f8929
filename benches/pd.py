"""Power-down analog current at zero and full-scale input, and the bias reference branch with PD low."""

from hacmon import bench, currents, supply
from hacmon.spicedata import DataError, read_wrdata

ZERO = (3e-6, 6e-6)
FULL_SCALE = (9e-6, 12e-6)
AWAKE = (13.5e-6, 15e-6)


def measure():
    folder = bench.run_folder()
    pins = read_wrdata(folder / "pd_input.dat", ["inp", "inn"])
    full_scale_fs = supply.average(pins["time"], pins["inp"] - pins["inn"], *FULL_SCALE) / bench.FULL_SCALE_V
    if not 0.95 < full_scale_fs < 1.05:
        raise DataError(f"the full-scale window holds {full_scale_fs:.3f} FS at the pins")

    drawn = {name: currents.averages(folder / "pd.dat", *window)
             for name, window in (("zero", ZERO), ("full", FULL_SCALE))}
    totals = {name: currents.analog_total(values) for name, values in drawn.items()}
    worst = max(totals, key=totals.get)

    figures = {"ianalog_ua": totals[worst], "ianalog_zero_ua": totals["zero"], "ianalog_fullscale_ua": totals["full"]}
    figures.update({f"i{name}_ua": value for name, value in drawn[worst].items()})
    figures["input_fullscale_fs"] = full_scale_fs
    figures["ibias_ref_awake_ua"] = currents.averages(folder / "pd.dat", *AWAKE)["bias_ref"]
    return figures


if __name__ == "__main__":
    bench.main(measure)
