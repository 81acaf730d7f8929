import math
from pathlib import Path

import numpy as np
import pytest

from hacmon import noise
from hacmon.spicedata import DataError

CASES = Path(__file__).resolve().parent / "cases"
FREQUENCY = np.logspace(0, 10, 2001)
K_T = noise.BOLTZMANN * 373.15


def rc_density(r, c):
    return 4 * K_T * r / (1 + (2 * np.pi * FREQUENCY * r * c) ** 2)


def amplifier_density(white, flicker, pole):
    return (white + flicker / FREQUENCY) / (1 + (FREQUENCY / pole) ** 2)


def test_rc_white_part_is_kt_over_c():
    c = 2e-12
    parts = noise.split(FREQUENCY, rc_density(10e3, c), fit_range=(100, 1e5))
    assert parts["white_limit"] == pytest.approx(10 / (2 * np.pi * 10e3 * c), rel=0.01)
    assert parts["white_total"] == pytest.approx(K_T / c, rel=0.1)
    assert parts["white_folded"] == pytest.approx(K_T / c / 64, rel=0.1)
    assert parts["flicker_band"] < 1e-3 * K_T / c / 64


def test_single_pole_amplifier_white_and_flicker():
    white, flicker, pole = 2e-16, 4e-12, 5e6
    parts = noise.split(FREQUENCY, amplifier_density(white, flicker, pole), fit_range=(100, 1e5))
    assert parts["white_total"] == pytest.approx(white * math.pi / 2 * pole, rel=0.1)
    assert parts["white_folded"] == pytest.approx(white * math.pi / 2 * pole / 64, rel=0.1)
    assert parts["flicker_band"] == pytest.approx(flicker * math.log(8e3 / 16), rel=0.1)
    assert parts["white_level"] == pytest.approx(white, rel=0.02)
    assert parts["flicker_coefficient"] == pytest.approx(flicker, rel=0.02)


def test_flicker_and_white_do_not_swap():
    # ten times the flicker must not move the white part, and the reverse
    base = noise.split(FREQUENCY, amplifier_density(2e-16, 4e-12, 5e6), fit_range=(100, 1e5))
    more_flicker = noise.split(FREQUENCY, amplifier_density(2e-16, 4e-11, 5e6), fit_range=(100, 1e5))
    more_white = noise.split(FREQUENCY, amplifier_density(2e-15, 4e-12, 5e6), fit_range=(100, 1e5))
    assert more_flicker["white_folded"] == pytest.approx(base["white_folded"], rel=0.05)
    assert more_flicker["flicker_band"] == pytest.approx(10 * base["flicker_band"], rel=0.05)
    assert more_white["flicker_band"] == pytest.approx(base["flicker_band"], rel=0.05)
    assert more_white["white_folded"] == pytest.approx(10 * base["white_folded"], rel=0.05)


def test_a_tail_past_ten_corners_is_left_out():
    white, pole = 2e-16, 5e6
    tail = 1e-18 / (1 + (FREQUENCY / 3e9) ** 2)
    density = amplifier_density(white, 0.0, pole) + tail
    parts = noise.split(FREQUENCY, density, fit_range=(100, 1e5))
    assert parts["white_total"] == pytest.approx(white * pole * math.atan(10), rel=0.05)


def test_corner_of_a_single_pole():
    density = amplifier_density(1e-16, 0.0, 2e6)
    assert noise.corner(FREQUENCY, density, 1e-16, 1e5) == pytest.approx(2e6, rel=0.01)


def test_ktc_of_two_picofarads_at_100_c():
    assert noise.rms_uv(noise.ktc_band(100.0, 2e-12)) == pytest.approx(12.7, abs=0.1)


def test_integrate_flat_band():
    assert noise.integrate(FREQUENCY, np.full(len(FREQUENCY), 1e-16), 16, 8e3) == pytest.approx(1e-16 * 7984, rel=1e-6)


@pytest.mark.parametrize("frequency, density", [
    (FREQUENCY[:10], np.ones(9)),
    (FREQUENCY[::-1], np.ones(len(FREQUENCY))),
    (FREQUENCY, np.where(FREQUENCY > 1e6, np.nan, 1e-16)),
    (FREQUENCY, np.full(len(FREQUENCY), -1e-16)),
])
def test_garbled_data_fails(frequency, density):
    with pytest.raises(DataError):
        noise.split(frequency, density, fit_range=(100, 1e5))


def test_band_outside_sweep_fails():
    short = np.logspace(3, 6, 100)
    with pytest.raises(DataError, match="not inside"):
        noise.integrate(short, np.ones(100), 16, 8e3)


def test_a_silent_source_cannot_be_fitted():
    with pytest.raises(DataError):
        noise.split(FREQUENCY, np.zeros(len(FREQUENCY)), fit_range=(100, 1e5))


def test_bad_capacitance_and_power_fail():
    with pytest.raises(DataError):
        noise.ktc_band(100.0, 0.0)
    with pytest.raises(DataError):
        noise.rms_uv(float("nan"))


# quantizer

EDGE = math.pi / 64


def second_difference_band(edge):
    # (1/pi) times the integral of |1 - e^-jw|^4 = 6 - 8 cos w + 2 cos 2w from 0 to the band edge
    return (6 * edge - 8 * math.sin(edge) + math.sin(2 * edge)) / math.pi


def test_white_noise_through_a_second_difference():
    share = noise.band_gain([1.0, -2.0, 1.0], [1.0], band=(0.0, 8e3))
    assert share == pytest.approx(second_difference_band(EDGE), rel=1e-4)
    first = noise.band_gain([1.0, -1.0], [1.0], band=(0.0, 8e3))
    assert first == pytest.approx((2 * EDGE - 2 * math.sin(EDGE)) / math.pi, rel=1e-4)
    assert share < first / 100


def test_white_noise_unshaped_keeps_one_band_share():
    assert noise.band_gain([1.0], [1.0], band=(0.0, 8e3)) == pytest.approx(1 / 64, rel=1e-6)


def test_loop_transfer_at_k_3_and_k_4():
    numerator, denominator = noise.loop_transfer(3.0)
    assert list(numerator) == [1.0, -2.0, 1.0]
    assert denominator == pytest.approx([0.75, 0.0, 0.0])
    # k = 4 gives NTF1 = (1 - z^-1)^2 and a unity STF
    _, denominator = noise.loop_transfer(4.0)
    assert denominator == pytest.approx([1.0, 0.0, 0.0])


def test_quantizer_known_answer():
    # a = 0.25 and rho = 0.75 put the noise-shaping pole at zero, so the CRES path is 4 z^-1
    top, dac, integrating, residue = 0.9e-12, 0.18e-12, 0.3e-12, 0.9e-12
    parts = noise.quantizer_band(100.0, top, dac, integrating, residue, band=(0.0, 8e3))
    shaped = second_difference_band(EDGE) / 0.75**2
    referred = 5.0**2
    assert parts["a"] == pytest.approx(0.25)
    assert parts["rho"] == pytest.approx(0.75)
    assert parts["top"] == pytest.approx(2 * K_T / top * referred * shaped, rel=1e-3)
    shared = K_T / 1e-12 * (0.3 / 1.2**2 + 0.9 / (0.3 * 1.2))
    merged = K_T / 1e-12 * 0.3 / (0.9 * 1.2)
    residue_noise = 2 * (0.25**2 * shared + merged)
    assert parts["residue"] == pytest.approx(residue_noise * referred * 16 * shaped, rel=1e-3)
    assert parts["total"] == pytest.approx(parts["top"] + parts["residue"])


def test_quantizer_top_and_dac_do_not_swap():
    small_dac = noise.quantizer_band(100.0, 0.9e-12, 0.18e-12, 0.3e-12, 0.9e-12)
    large_dac = noise.quantizer_band(100.0, 0.18e-12, 0.9e-12, 0.3e-12, 0.9e-12)
    assert small_dac["top"] > 100 * large_dac["top"]


@pytest.mark.parametrize("value", [0.0, -1e-13, float("nan")])
def test_quantizer_bad_capacitance_fails(value):
    with pytest.raises(DataError):
        noise.quantizer_band(100.0, 0.9e-12, value, 0.3e-12, 0.9e-12)


def test_capacitance_read_out():
    assert noise.read_capacitance(CASES / "noise_ctop.dat") == pytest.approx(926.6e-15, rel=1e-4)


@pytest.mark.parametrize("name", ["noise_ctop_garbled.dat", "noise_ctop_zero.dat", "noise_ctop_missing.dat"])
def test_bad_capacitance_read_out_fails(name):
    with pytest.raises(DataError):
        noise.read_capacitance(CASES / name)
