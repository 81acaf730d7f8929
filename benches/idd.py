"""Running analog supply current, bench bias and references included."""

from hacmon import bench, currents


def measure():
    drawn = currents.averages(bench.run_folder() / "idd.dat", 8e-6, 16e-6)
    figures = {"ianalog_ua": currents.analog_total(drawn)}
    figures.update({f"i{name}_ua": value for name, value in drawn.items()})
    return figures


if __name__ == "__main__":
    bench.main(measure)
