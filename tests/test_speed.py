import pytest

from hacmon import speed
from hacmon.spicedata import DataError

LOG = "Circuit: x\ntransient started at 1000.0\nNo. of Data Rows : 5\ntransient ended at 1200.0\n"


def test_known_rate():
    # 200 s over 100 samples of 976.5625 ns
    assert speed.seconds_per_sample(LOG, 100 * speed.SAMPLE) == pytest.approx(2.0)


def test_order_of_stamps_matters():
    swapped = LOG.replace("started", "tmp").replace("ended", "started").replace("tmp", "ended")
    with pytest.raises(DataError):
        speed.seconds_per_sample(swapped, 100 * speed.SAMPLE)


@pytest.mark.parametrize("text", ["", "transient started at 5\n", "transient started at x\ntransient ended at 9\n"])
def test_missing_or_garbled_stamp_fails(text):
    with pytest.raises(DataError):
        speed.seconds_per_sample(text, 1e-6)
