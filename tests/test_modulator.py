import math

import numpy as np
import pytest

from hacmon import model, modulator
from hacmon.spicedata import DataError


def tone(count, amplitude=0.8, period=977.0):
    return amplitude * np.sin(2 * np.pi * np.arange(count) / period)


def test_ideal_blocks_give_the_ideal_loop():
    u = tone(3000)
    built = modulator.simulate(modulator.Blocks(), u)
    assert np.array_equal(built["codes"], model.run(model.Loop(), u))
    assert np.allclose(built["y1"], model.states(model.Loop(), u)["y1"])


def test_ntf_of_the_plan():
    # NTF1 NTF2 with k a1 c1 = 1.5, k a2 c1 c2 = 0.75, a = 0.25, g a rho = 0.78
    ntf_num, ntf_den = modulator.transfer_functions(modulator.Blocks())["ntf"]
    assert np.allclose(ntf_num, np.polymul([1, -2, 1], [1, -0.75]))
    assert np.allclose(ntf_den, np.polymul([1, -0.5, 0.25], [1, 0.03]))


def test_stf_is_unity_at_dc_and_ntf_zero_moves_with_leak():
    blocks = modulator.Blocks(gain1_db=40.0, gain2_db=40.0)
    functions = modulator.transfer_functions(blocks)
    num, den = functions["stf"]
    assert np.polyval(num, 1.0) / np.polyval(den, 1.0) == pytest.approx(1.0, abs=0.02)
    roots = np.sort(np.roots(functions["ntf"][0]).real)
    # poles of the leaky integrators, 1 - c / A
    assert roots[-1] == pytest.approx(1 - 0.5 / 100, abs=1e-6)
    assert roots[-2] == pytest.approx(1 - 1.0 / 100, abs=1e-6)


def test_noise_sigma_gives_the_in_band_power():
    blocks = modulator.Blocks(noise_uvrms={"kt_c": 30.0, "ota_white": 40.0})
    # 50 uV in band of white noise at OSR 64 is 400 uV a sample, over 0.6 V
    assert modulator.input_sigma_fs(blocks) == pytest.approx(50e-6 * 8 / 0.6, rel=1e-9)


def test_noise_is_seeded():
    blocks = modulator.Blocks(noise_uvrms={"kt_c": 2000.0})
    u = tone(800, 0.3)
    first = modulator.simulate(blocks, u, seed=3)["codes"]
    assert np.array_equal(first, modulator.simulate(blocks, u, seed=3)["codes"])
    assert not np.array_equal(first, modulator.simulate(blocks, u, seed=4)["codes"])


def test_input_polynomial_sets_the_held_input():
    blocks = modulator.Blocks(input_poly=(0.01, 0.5, 0.0, -0.2))
    assert modulator.held(blocks, [0.0, 1.0, -1.0]) == pytest.approx([0.01, 0.31, -0.29])


def test_dc_mean_follows_the_held_input():
    blocks = modulator.Blocks(input_poly=(0.0, 0.9))
    codes = modulator.simulate(blocks, np.full(2048, 0.5))["codes"]
    mean = np.mean((2 * codes[64:] - 15) / 15)
    assert mean == pytest.approx(0.45, abs=0.01)


def test_dwa_rotates_as_ctrl_does():
    # with one unit heavy, the feedback of code 1 walks through the units in order
    units = [1.0] * 15
    units[2] = 1.15
    blocks = modulator.Blocks(units_p=tuple(units), units_n=tuple(units))
    result = modulator.simulate(blocks, np.full(200, -13 / 15))
    weights = modulator.dac_levels(blocks)
    for n in range(5):
        code = result["codes"][n]
        pointer = int(np.sum(result["codes"][:n]) % 15)
        chosen = (np.arange(15) - pointer) % 15 < code
        assert result["dac"][n] == pytest.approx((weights[chosen].sum() - weights[~chosen].sum()) / 15)


def test_mismatched_units_are_shaped():
    # DWA pushes the units' error out of band: the DC mean stays within 0.05% FS of the input
    rng = np.random.default_rng(5)
    units = tuple(1 + 0.01 * rng.standard_normal(15))
    blocks = modulator.Blocks(units_p=units, units_n=units)
    codes = modulator.simulate(blocks, np.full(4096, 0.3))["codes"]
    assert np.mean((2 * codes[64:] - 15) / 15) == pytest.approx(0.3, abs=5e-4)


def test_garbled_blocks_fail():
    with pytest.raises(DataError):
        modulator.simulate(modulator.Blocks(k_a1=math.nan), np.zeros(10))
    with pytest.raises(DataError):
        modulator.simulate(modulator.Blocks(units_p=(1.0,) * 14), np.zeros(10))
    with pytest.raises(DataError):
        modulator.simulate(modulator.Blocks(noise_uvrms={"kt_c": -1.0}), np.zeros(10))
    with pytest.raises(DataError):
        modulator.simulate(modulator.Blocks(), np.zeros((2, 10)))


def test_performance_reads_the_noise_it_was_given():
    # 30 uV in band against a -1 dBFS sine (0.378 Vrms) is 82.0 dB in a flat band
    blocks = modulator.Blocks(noise_uvrms={"kt_c": 30.0})
    found = modulator.performance(blocks)
    assert found["sndr_flat_db"] == pytest.approx(20 * math.log10(0.6 * 10 ** (-1 / 20) / math.sqrt(2) / 30e-6), abs=1.0)
    # the decimator's droop takes about 2.6 dB of white noise off near the band edge
    assert 1.5 < found["sndr_db"] - found["sndr_flat_db"] < 3.5
    assert found["dr_db"] > found["sndr_db"]


def test_input_harmonics():
    # u + 0.01 u^2 - 0.002 u^3 at 0.5 FS: fundamental 0.4998125, HD2 0.00125, HD3 0.0000625
    blocks = modulator.Blocks(input_poly=(0.0, 1.0, 0.01, -0.002))
    hd2, hd3 = modulator.harmonics_dbc(blocks, 0.5)
    assert hd2 == pytest.approx(20 * math.log10(0.00125 / 0.4998125), abs=0.01)
    assert hd3 == pytest.approx(20 * math.log10(0.0000625 / 0.4998125), abs=0.01)
    assert modulator.harmonics_dbc(modulator.Blocks(), 0.5) == (modulator.HARMONIC_FLOOR_DBC,) * 2


def test_overload_at_the_tone_fails():
    with pytest.raises(DataError):
        modulator.performance(modulator.Blocks(input_poly=(0.0, 1.6)))


def test_k4_reference_mode_is_the_textbook_loop():
    u = tone(2000, 0.5)
    blocks = modulator.with_quantizer_gain(modulator.Blocks(g=0.0), 4.0)
    assert (blocks.k_a1, blocks.k_a2, blocks.k_a0) == pytest.approx((2.0, 2.0, 1.0))
    assert np.array_equal(modulator.simulate(blocks, u)["codes"], model.run(model.Loop(k=4.0, g=0.0), u))
    # (1 - z^-1)^2, with the noise-shaping state's pole and zero cancelling at g = 0
    num, den = modulator.transfer_functions(blocks)["ntf"]
    assert np.allclose(num, np.polymul([1, -2, 1], [1, -0.75]))
    assert np.allclose(den, [1, -0.75, 0, 0])
