"""Power-down analog current, and the bias reference branch with PD low as a known answer."""

from hacmon import bench, currents


def measure():
    drawn = currents.averages(bench.run_folder() / "pd.dat", 3e-6, 6e-6)
    awake = currents.averages(bench.run_folder() / "pd.dat", 7.5e-6, 9e-6)
    figures = {"ianalog_ua": currents.analog_total(drawn)}
    figures.update({f"i{name}_ua": value for name, value in drawn.items()})
    figures["ibias_ref_awake_ua"] = awake["bias_ref"]
    return figures


if __name__ == "__main__":
    bench.main(measure)
