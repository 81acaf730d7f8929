import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from hacmon import bench, noise
from hacmon.model import Loop
from hacmon.spicedata import DataError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FREQUENCY = np.logspace(0, 10, 2001)
K_T = noise.BOLTZMANN * 373.15


def rc_density(r, c):
    return 4 * K_T * r / (1 + (2 * np.pi * FREQUENCY * r * c) ** 2)


def amplifier_density(white, flicker, pole):
    return (white + flicker / FREQUENCY) / (1 + (FREQUENCY / pole) ** 2)


def test_rc_white_part_is_kt_over_c():
    c = 2e-12
    parts = noise.split(FREQUENCY, rc_density(10e3, c), fit_range=(100, 1e5))
    assert parts["white_total"] == pytest.approx(K_T / c, rel=0.02)
    assert parts["white_folded"] == pytest.approx(K_T / c / 64, rel=0.02)
    assert parts["flicker_band"] < 1e-3 * K_T / c / 64


def test_single_pole_amplifier_white_and_flicker():
    white, flicker, pole = 2e-16, 4e-12, 5e6
    parts = noise.split(FREQUENCY, amplifier_density(white, flicker, pole), fit_range=(100, 1e5))
    assert parts["white_total"] == pytest.approx(white * math.pi / 2 * pole, rel=0.02)
    assert parts["white_folded"] == pytest.approx(white * math.pi / 2 * pole / 64, rel=0.02)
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


# a single-pole amplifier behind a switch into Cs: the charge noise over Cs
WIDE = np.logspace(0, 11, 2201)
AMPLIFIER, AMPLIFIER_POLE, CS = 4e-16, 5e6, 2e-12


def switch_ohms(pole):
    return 1 / (2 * math.pi * pole * CS)


def charge_density(frequency, switch_pole=150e6, flicker=4e-12):
    amplifier = (AMPLIFIER + flicker / frequency) / (1 + (frequency / AMPLIFIER_POLE) ** 2)
    return (amplifier + 4 * K_T * switch_ohms(switch_pole)) / (1 + (frequency / switch_pole) ** 2)


def charge_white_total(switch_pole=150e6):
    # the amplifier through both poles, and the switch's kT/C
    both = math.pi / 2 * AMPLIFIER_POLE * switch_pole / (AMPLIFIER_POLE + switch_pole)
    return AMPLIFIER * both + K_T / CS


def test_amplifier_switch_and_cs_known_answer():
    parts = noise.split(WIDE, charge_density(WIDE), fit_range=(100, 1e5))
    assert parts["white_total"] == pytest.approx(charge_white_total(), rel=0.02)
    assert parts["white_folded"] == pytest.approx(charge_white_total() / 64, rel=0.02)
    assert parts["white_level"] == pytest.approx(AMPLIFIER + 4 * K_T * switch_ohms(150e6), rel=0.02)
    assert parts["flicker_band"] == pytest.approx(4e-12 * math.log(8e3 / 16), rel=0.02)


def test_a_slower_switch_keeps_its_kt_over_c_and_takes_from_the_amplifier():
    parts = noise.split(WIDE, charge_density(WIDE, switch_pole=15e6), fit_range=(100, 1e5))
    assert parts["white_total"] == pytest.approx(charge_white_total(15e6), rel=0.02)
    assert parts["white_total"] < 0.9 * charge_white_total(150e6)


def test_a_sweep_that_stops_short_of_the_switch_pole_fails():
    short = WIDE[WIDE <= 1e8]
    with pytest.raises(DataError, match="short of a pole"):
        noise.split(short, charge_density(short), fit_range=(100, 1e5))


def test_a_slow_roll_off_leaves_a_tail_and_fails():
    density = 1e-16 / (1 + FREQUENCY / 1e4) + 1e-12 / FREQUENCY
    with pytest.raises(DataError, match="tail"):
        noise.split(FREQUENCY, density, fit_range=(100, 1e5))


def test_sense_flicker_under_a_flat_white_floor():
    frequency = np.logspace(0, 6, 121)
    parts = noise.flicker_band(frequency, 1.2e-16 + 2e-14 / frequency, fit_range=(100, 1e5))
    assert parts["flicker_band"] == pytest.approx(2e-14 * math.log(8e3 / 16), rel=0.02)
    assert parts["white_level"] == pytest.approx(1.2e-16, rel=0.02)


def test_ktc_of_two_picofarads_at_100_c():
    # both sides, the sampling phase alone
    assert noise.rms_uv(noise.ktc_band(100.0, 2e-12)) == pytest.approx(8.97, abs=0.05)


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


# int2

def first_difference_band(edge):
    return (2 * edge - 2 * math.sin(edge)) / math.pi


def test_int2_transfer_of_the_built_loop_is_a_delayed_first_difference():
    numerator, denominator = noise.int2_transfer(Loop())
    assert numerator / denominator[0] == pytest.approx([0.0, 1.0, -1.0])
    assert denominator == pytest.approx([0.25, 0.0, 0.0])
    share = noise.band_gain(numerator, denominator, band=(0.0, 8e3))
    assert share == pytest.approx(first_difference_band(EDGE), rel=1e-3)


@pytest.mark.parametrize("c1", [0.5, 1.0, 2.0])
def test_int2_is_divided_by_the_first_integrator_in_band(c1):
    numerator, denominator = noise.int2_transfer(Loop(c1=c1))
    frequency = np.array([50.0, 200.0])
    expected = (2 * math.pi * frequency / noise.SAMPLE_RATE) ** 2 / c1**2
    assert noise.power_response(numerator, denominator, frequency) == pytest.approx(expected, rel=0.01)


def test_int2_known_answer():
    white, pole, flicker, cs2 = 1e-15, 20e6, 1e-11, 250e-15
    frequency = np.logspace(0, 11, 2201)
    density = (white + flicker / frequency) / (1 + (frequency / pole) ** 2)
    parts = noise.int2_band(100.0, frequency, density, cs2, fit_range=(100, 1e5))
    sampled = white * math.pi / 2 * pole + 2 * K_T / cs2
    assert parts["sampled"] == pytest.approx(sampled, rel=0.02)
    low = 2 * math.pi * 16 / noise.SAMPLE_RATE
    assert parts["white"] == pytest.approx(sampled * (first_difference_band(EDGE) - first_difference_band(low)), rel=0.02)
    # K/f through (2 pi f / fs)^2 over the band
    shaped = flicker * (2 * math.pi / noise.SAMPLE_RATE) ** 2 * (8e3**2 - 16.0**2) / 2
    assert parts["flicker"] == pytest.approx(shaped, rel=0.02)


def test_int2_bad_capacitance_fails():
    with pytest.raises(DataError):
        noise.int2_band(100.0, FREQUENCY, amplifier_density(1e-15, 1e-11, 2e7), 0.0, fit_range=(100, 1e5))


# the bench's post script

spec = importlib.util.spec_from_file_location("noise_bench", ROOT / "benches" / "noise.py")
noise_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(noise_bench)

SENSE_FREQUENCY = np.logspace(0, 6, 121)
SENSE_OHMS, SENSE_FLICKER = 20e3, 1e-15
INT2_WHITE, INT2_POLE, CS2 = 1e-15, 20e6, 250e-15


def write_density(path, frequency, density):
    np.savetxt(path, np.column_stack((frequency, np.sqrt(density))))


def write_capacitance(path, value):
    path.write_text(f" 1.0e+06  {value:.10e}  0.0e+00 \n")


def run_folder(folder, weight=0.05, volts=0.3):
    write_capacitance(folder / "noise_cs1.dat", CS)
    write_capacitance(folder / "noise_cpar.dat", 0.05 * CS)
    (folder / "noise_set.dat").write_text(f" 1.2 {weight:.6e} 1.2 {volts:.6e} 1.2 {volts / SENSE_OHMS:.6e} \n")
    write_density(folder / "noise_int1.dat", WIDE, charge_density(WIDE))
    write_capacitance(folder / "noise_cs2.dat", CS2)
    write_density(folder / "noise_int2.dat", WIDE, (INT2_WHITE + 1e-11 / WIDE) / (1 + (WIDE / INT2_POLE) ** 2))
    write_density(folder / "noise_sense.dat", SENSE_FREQUENCY, 4 * K_T * SENSE_OHMS + SENSE_FLICKER / SENSE_FREQUENCY)
    for name, value in (("ctop", 0.9e-12), ("cdac", 0.18e-12), ("cres", 0.9e-12), ("cmerge", 1.2e-12)):
        write_capacitance(folder / f"noise_{name}.dat", value)


def test_bench_prints_every_term_and_their_sum(tmp_path, monkeypatch):
    run_folder(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "100")
    figures = noise_bench.measure()

    terms = {
        "kt_c_uvrms": 2 * K_T / (64 * CS),
        "ota_white_uvrms": charge_white_total() / 64,
        "ota_flicker_uvrms": 4e-12 * math.log(8e3 / 16),
        "sense_flicker_uvrms": SENSE_FLICKER * math.log(8e3 / 16),
    }
    for name, power in terms.items():
        assert figures[name] == pytest.approx(math.sqrt(power) * 1e6, rel=0.01), name
    quantizer = noise.quantizer_band(100.0, 0.9e-12, 0.18e-12, 0.3e-12, 0.9e-12)
    assert figures["quantizer_uvrms"] == pytest.approx(math.sqrt(quantizer["total"]) * 1e6, rel=1e-4)
    sampled = INT2_WHITE * math.pi / 2 * INT2_POLE + 2 * K_T / CS2
    assert figures["int2_uvrms"] == pytest.approx(math.sqrt(sampled * first_difference_band(EDGE)) * 1e6, rel=0.02)

    parts = [figures[name] for name in ("kt_c_uvrms", "ota_white_uvrms", "ota_flicker_uvrms", "sense_flicker_uvrms",
                                        "int2_uvrms", "quantizer_uvrms")]
    assert figures["in_uvrms"] == pytest.approx(math.sqrt(sum(p**2 for p in parts)), rel=1e-6)
    assert figures["cpar_ff"] == pytest.approx(100.0)
    assert figures["sense_current_ua"] == pytest.approx(15.0)


@pytest.mark.parametrize("change", [{"weight": 0.0}, {"weight": 0.1}, {"volts": 0.15}])
def test_bench_fails_when_the_deck_did_not_set_its_read_outs(tmp_path, monkeypatch, change):
    run_folder(tmp_path, **change)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "100")
    with pytest.raises(DataError):
        noise_bench.measure()


@pytest.mark.parametrize("name", ["noise_int1.dat", "noise_int2.dat", "noise_sense.dat", "noise_cpar.dat", "noise_set.dat"])
def test_bench_fails_on_a_missing_read_out(tmp_path, monkeypatch, name):
    run_folder(tmp_path)
    (tmp_path / name).unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "100")
    with pytest.raises(DataError):
        noise_bench.measure()


@pytest.mark.parametrize("case, name", [("noise_int1_garbled.dat", "noise_int1.dat"), ("noise_set_short.dat", "noise_set.dat")])
def test_bench_fails_on_a_garbled_read_out(tmp_path, monkeypatch, case, name):
    run_folder(tmp_path)
    (tmp_path / name).write_text((CASES / case).read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "100")
    with pytest.raises(DataError):
        noise_bench.measure()


def test_bench_exits_non_zero_on_an_empty_run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "100")
    with pytest.raises(SystemExit) as exit_info:
        bench.main(noise_bench.measure)
    assert exit_info.value.code == 1
