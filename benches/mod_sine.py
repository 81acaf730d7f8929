"""SINAD of the sinc3/16-filtered codes of a -1 dBFS sine against a fitted sine, beside the ideal loop's."""

import numpy as np

from hacmon import bench, codes, model, sinad
from hacmon.spicedata import DataError, read_wrdata

SETTLE = 32
COUNT = 256
TONE_HZ = 4000.0
NAMES = ["code3", "code2", "code1", "code0", "valid", "inp", "inn"]


def measure():
    data = read_wrdata(bench.run_folder() / "mod_sine.dat", NAMES)
    edges, found = codes.sample_codes(data, bench.parameter("vddd"), delay=0.75 * bench.TICK)
    if len(found) < SETTLE + COUNT:
        raise DataError(f"{len(found)} codes, need {SETTLE + COUNT}")

    # every code feeds the filter; only words whose window lies in the kept samples are fitted
    record = codes.level(found[:SETTLE + COUNT])
    rate = 1 / bench.SAMPLE
    figures = {"sinad_db": sinad.sinad_db(record, rate, TONE_HZ, 16, SETTLE), "codes": len(found)}

    # the ideal loop on the same input samples, through the same measurement
    instants = edges[:SETTLE + COUNT] + bench.SAMPLING_DELAY
    if instants[-1] > data["time"][-1]:
        raise DataError("the record ends before the last sampling instant")
    u = codes.differential_fs(data, "inp", "inn", instants)
    ideal = codes.level(model.run(model.Loop(), u))
    figures["ideal_sinad_db"] = sinad.sinad_db(ideal, rate, TONE_HZ, 16, SETTLE)
    figures["input_peak_fs"] = float(np.max(np.abs(u[SETTLE:])))
    return figures


if __name__ == "__main__":
    bench.main(measure)
