import math

import numpy as np
import pytest

from hacmon import loopgain
from hacmon.spicedata import DataError

FREQUENCY = np.logspace(0, 10, 801)
S = 2j * np.pi * FREQUENCY


def two_pole(gain, p1, p2):
    return gain / ((1 + S / (2 * np.pi * p1)) * (1 + S / (2 * np.pi * p2)))


def exact_margin(gain, p1, p2):
    # bisection on |T| = 1 in log frequency
    low, high = 0.0, 10.0
    for _ in range(200):
        middle = (low + high) / 2
        f = 10 ** middle
        magnitude = gain / math.sqrt((1 + (f / p1) ** 2) * (1 + (f / p2) ** 2))
        low, high = (middle, high) if magnitude > 1 else (low, middle)
    f = 10 ** low
    return f, 180 - math.degrees(math.atan(f / p1) + math.atan(f / p2))


@pytest.mark.parametrize("p2", [20e6, 60e6])
def test_two_pole_margin(p2):
    gain, p1 = 3000.0, 2e3
    found = loopgain.margins(FREQUENCY, two_pole(gain, p1, p2))
    f_unity, pm = exact_margin(gain, p1, p2)
    assert found["pm_deg"] == pytest.approx(pm, abs=0.3)
    assert found["ugf_hz"] == pytest.approx(f_unity, rel=0.01)
    assert found["peak_db"] == pytest.approx(20 * math.log10(gain), abs=0.01)


def test_forty_five_degrees_at_the_second_pole():
    # with p1 far below, |T| = 1 at p2 gives close to 45 degrees
    p2 = 10e6
    gain = p2 / 100.0 * math.sqrt(2)
    found = loopgain.margins(FREQUENCY, two_pole(gain, 100.0, p2))
    assert found["pm_deg"] == pytest.approx(45.0, abs=0.5)


def tian_runs(forward, z_driver, z_load):
    """Probe readings of a loop whose driver is a source -forward * v_load behind z_driver."""
    d = z_load * (1 + forward) + z_driver
    v_load = z_load / d
    v_driver = v_load - 1
    i_driver = (1 + forward) * z_load / d
    return v_driver, v_load, i_driver


def test_tian_recovers_a_bilateral_loop():
    forward = two_pole(3000.0, 2e3, 40e6)
    z_driver = 20e3 / (1 + S * 20e3 * 0.2e-12)
    z_load = 1 / (S * 1.5e-12) + 300.0
    loop = loopgain.tian(*tian_runs(forward, z_driver, z_load))
    expected = forward * z_load / (z_driver + z_load)
    assert np.allclose(loop, expected, rtol=1e-9)

    # neither single injection alone gives the loop gain here
    v_driver, v_load, _ = tian_runs(forward, z_driver, z_load)
    assert not np.allclose(-v_driver / v_load, expected, rtol=0.05)


def test_tian_sign_of_the_current_matters():
    forward = two_pole(3000.0, 2e3, 40e6)
    z_driver = np.full_like(S, 1e4)
    z_load = 1 / (S * 1e-12)
    v_driver, v_load, i_driver = tian_runs(forward, z_driver, z_load)
    good = loopgain.margins(FREQUENCY, loopgain.tian(v_driver, v_load, i_driver))
    swapped = loopgain.tian(v_driver, v_load, -i_driver)
    assert not np.allclose(swapped, forward * z_load / (z_driver + z_load), rtol=0.1)
    assert good["pm_deg"] > 0


def test_peak_ignores_a_rolled_off_first_decade():
    helper = S / (S + 2 * np.pi * 3.0)
    found = loopgain.margins(FREQUENCY, two_pole(3000.0, 2e3, 40e6) * helper)
    assert found["peak_db"] == pytest.approx(20 * math.log10(3000.0), abs=0.1)


def test_no_unity_crossing_fails():
    with pytest.raises(DataError):
        loopgain.margins(FREQUENCY, np.full(len(FREQUENCY), 0.5 + 0j))
    with pytest.raises(DataError):
        loopgain.margins(FREQUENCY, np.full(len(FREQUENCY), 5.0 + 0j))


def test_garbled_vectors_fail():
    loop = two_pole(1000.0, 1e3, 1e8)
    with pytest.raises(DataError):
        loopgain.margins(FREQUENCY[:-1], loop)
    broken = loop.copy()
    broken[10] = np.nan
    with pytest.raises(DataError):
        loopgain.margins(FREQUENCY, broken)
    with pytest.raises(DataError):
        loopgain.tian(np.ones(3), np.ones(2), np.ones(3))


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(DataError, match="no such"):
        loopgain.read_complex_wrdata(tmp_path / "none.dat", ["a"])
    short = tmp_path / "short.dat"
    short.write_text("1 2 3 1 2\n2 2 3 2 2\n")
    with pytest.raises(DataError):
        loopgain.read_complex_wrdata(short, ["a", "b"])
    text = tmp_path / "text.dat"
    text.write_text("1 2 x\n2 3 4\n")
    with pytest.raises(DataError, match="unreadable"):
        loopgain.read_complex_wrdata(text, ["a"])


def test_reads_complex_columns(tmp_path):
    path = tmp_path / "ok.dat"
    path.write_text("1e3 1.0 -2.0 1e3 0.5 0.0\n1e4 0.9 -1.0 1e4 0.5 0.1\n")
    data = loopgain.read_complex_wrdata(path, ["a", "b"])
    assert data["a"][0] == 1.0 - 2.0j
    assert data["b"][1] == 0.5 + 0.1j
    assert list(data["frequency"]) == [1e3, 1e4]
