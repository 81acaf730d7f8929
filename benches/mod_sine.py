"""SINAD of the sinc3/16-filtered codes of a -1 dBFS sine against a fitted sine."""

from hacmon import bench, codes, sinad
from hacmon.spicedata import DataError, read_wrdata

SETTLE = 32
COUNT = 256
TONE_HZ = 4000.0
NAMES = ["code3", "code2", "code1", "code0", "valid", "inp", "inn"]


def measure():
    data = read_wrdata(bench.run_folder() / "mod_sine.dat", NAMES)
    _, found = codes.sample_codes(data, bench.parameter("vddd"), delay=0.75 * bench.TICK)
    if len(found) < SETTLE + COUNT:
        raise DataError(f"{len(found)} codes, need {SETTLE + COUNT}")

    # every code feeds the filter; only words whose window lies in the kept samples are fitted
    record = codes.level(found[:SETTLE + COUNT])
    return {
        "sinad_db": sinad.sinad_db(record, 1 / bench.SAMPLE, TONE_HZ, 16, SETTLE),
        "codes": len(found),
    }


if __name__ == "__main__":
    bench.main(measure)
