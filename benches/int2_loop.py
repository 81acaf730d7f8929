"""Phase margin, unity-gain frequency, feedback factor and DC gain of ota2's integrating loop."""

import numpy as np

from hacmon import bench, loopgain

BETA_AT_HZ = 1e3


def measure():
    data = loopgain.read_complex_wrdata(bench.run_folder() / "int2_loop.dat",
                                        ["va", "vb", "vsum", "vout", "idrv"])
    frequency = data["frequency"]
    loop = loopgain.tian(data["va"], data["vb"], data["idrv"])
    found = loopgain.margins(frequency, loop)

    # the feedback factor is the capacitive divider from the outputs to the summing nodes
    index = int(np.argmin(np.abs(np.log(frequency / BETA_AT_HZ))))
    beta = abs(data["vsum"][index] / data["vout"][index])
    return {
        "pm_deg": found["pm_deg"],
        "ugf_mhz": found["ugf_hz"] / 1e6,
        "beta": beta,
        "a0_db": found["peak_db"] - 20 * np.log10(beta),
    }


if __name__ == "__main__":
    bench.main(measure)
