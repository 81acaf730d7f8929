import importlib.util
from pathlib import Path

import numpy as np
import pytest

from hacmon import wake
from hacmon.spicedata import DataError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def load_bench(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


wake_codes = load_bench("wake_codes")
wake_cmc_leak = load_bench("wake_cmc_leak")

TICK = wake.TICK
SAMPLE = wake.SAMPLE
RELEASE = 2e-6
VDDD = 1.2
TIME = np.arange(0, 40e-6, TICK / 8)


def exponential(tau, final=0.6, initial=0.3):
    return np.where(TIME < RELEASE, initial, final + (initial - final) * np.exp(-(TIME - RELEASE) / tau))


def switching_spikes(amplitude=20e-3):
    # a spike in the first quarter tick after every CLK16 edge, clear of the reading tick
    position = np.mod(TIME - RELEASE, TICK / 2)
    return np.where(position < TICK / 8, amplitude, 0.0)


def valid_wave(first_sample):
    # high from tick 6.5 to 8.0 of every sample from `first_sample` after release on
    phase = np.mod(TIME - RELEASE, SAMPLE) / TICK
    sample = np.floor((TIME - RELEASE) / SAMPLE)
    return np.where((TIME > RELEASE) & (sample >= first_sample) & (phase >= 6.5) & (phase < 8.0), VDDD, 0.0)


def measure(common, first_sample=3):
    valid = valid_wave(first_sample)
    instants = wake.reading_times(TIME, valid, VDDD, RELEASE)
    readings = {name: np.interp(instants, TIME, signal) for name, signal in common.items()}
    first_valid = wake.first_rise(TIME, valid, VDDD / 2, RELEASE)
    return wake.wake_time(instants, readings, first_valid, RELEASE)


def test_reading_grid_sits_at_tick_15_9():
    instants = wake.reading_times(TIME, valid_wave(3), VDDD, RELEASE)
    phase = np.mod(instants - RELEASE, SAMPLE) / TICK
    assert np.allclose(phase, 15.9, atol=0.1)
    assert instants[0] - RELEASE < SAMPLE
    assert np.allclose(np.diff(instants), SAMPLE)


def test_exponential_with_spikes_settles_at_tau_ln_ratio():
    # 0.3 V into a 5 mV band takes tau ln(60), read on the next sample's reading tick
    tau = 1e-6
    found = measure({"y1": exponential(tau) + switching_spikes()})
    exact = tau * np.log(60)
    assert exact <= found <= exact + SAMPLE


def test_spikes_alone_do_not_count_as_unsettled():
    flat = 0.6 + switching_spikes(20e-3)
    assert measure({"y1": flat}, first_sample=2) == pytest.approx(
        wake.first_rise(TIME, valid_wave(2), VDDD / 2, RELEASE) - RELEASE)


def test_valid_sets_the_time_when_later():
    found = measure({"y1": exponential(0.1e-6)}, first_sample=5)
    assert found == pytest.approx(5 * SAMPLE + 6.5 * TICK, rel=1e-3)


def test_slowest_common_mode_wins_in_both_orders():
    fast, slow = exponential(0.5e-6), exponential(2e-6)
    first = measure({"y1": fast, "y2": slow})
    second = measure({"y1": slow, "y2": fast})
    exact = 2e-6 * np.log(60)
    assert exact <= first <= exact + SAMPLE
    assert second == pytest.approx(first)


def test_settling_from_below_and_above():
    rising = measure({"y": exponential(1e-6, initial=0.3)})
    falling = measure({"y": exponential(1e-6, initial=0.9)})
    assert rising == pytest.approx(falling)


def test_a_factor_of_two_in_tau_shows():
    assert measure({"y": exponential(2e-6)}) > 1.6 * measure({"y": exponential(1e-6)})


def test_never_valid_fails():
    with pytest.raises(DataError):
        wake.reading_times(TIME, np.zeros_like(TIME), VDDD, RELEASE)


def test_unsettled_at_end_fails():
    ramp = 0.3 + 10e-3 * np.maximum(TIME - RELEASE, 0) / 1e-6
    with pytest.raises(DataError):
        measure({"y1": ramp})


def test_nan_reading_fails():
    instants = np.arange(RELEASE, RELEASE + 30 * SAMPLE, SAMPLE)
    readings = np.full(30, 0.6)
    readings[12] = np.nan
    with pytest.raises(DataError):
        wake.wake_time(instants, {"y1": readings}, RELEASE + SAMPLE, RELEASE)


def test_short_record_fails():
    instants = np.arange(RELEASE, RELEASE + 10 * SAMPLE, SAMPLE)
    with pytest.raises(DataError):
        wake.wake_time(instants, {"y1": np.full(10, 0.6)}, RELEASE + SAMPLE, RELEASE)


def test_code_difference_known_answer_and_sign():
    # a code of 12 is level 9/15 and 11 is level 7/15, so the shift is 2/15 of full scale
    woken, steady = np.full(16, 12), np.full(16, 11)
    assert wake.code_difference(woken, steady) == pytest.approx((100 * 2 / 15, 16))
    assert wake.code_difference(steady, woken) == pytest.approx((-100 * 2 / 15, 16))


def test_code_difference_counts_codes_that_differ():
    # 7 and 8 alternate against 8 and 7, so every code differs and the means agree
    shift, differing = wake.code_difference([7, 8] * 8, [8, 7] * 8)
    assert shift == pytest.approx(0.0)
    assert differing == 16
    assert wake.code_difference([8] * 15 + [9], [8] * 16) == pytest.approx((100 * 2 / 15 / 16, 1))


def test_code_difference_unequal_lengths_fail():
    with pytest.raises(DataError):
        wake.code_difference(np.full(16, 8), np.full(15, 8))
    with pytest.raises(DataError):
        wake.code_difference([], [])


def test_code_difference_garbled_code_fails():
    garbled = np.full(16, 8)
    for value in (16, -1):
        garbled[5] = value
        with pytest.raises(DataError):
            wake.code_difference(garbled, np.full(16, 8))
        with pytest.raises(DataError):
            wake.code_difference(np.full(16, 8), garbled)


def test_worst_difference_keeps_sign_in_both_orders():
    reference = np.zeros(3)
    assert wake.worst_difference([2e-3, -3e-3, 1e-3], reference) == pytest.approx(-3e-3)
    assert wake.worst_difference([-3e-3, 2e-3, 1e-3], reference) == pytest.approx(-3e-3)
    assert wake.worst_difference(reference, [2e-3, -3e-3, 1e-3]) == pytest.approx(3e-3)


def test_worst_difference_garbled_fails():
    with pytest.raises(DataError):
        wake.worst_difference([0.6, np.nan], [0.6, 0.6])
    with pytest.raises(DataError):
        wake.worst_difference([0.6, 0.6], [0.6])
    with pytest.raises(DataError):
        wake.worst_difference([], [])


def test_sample_index_finds_the_reading_of_that_sample():
    instants = np.arange(RELEASE, RELEASE + 10 * SAMPLE, SAMPLE)
    assert wake.sample_index(instants, RELEASE + 2.4 * SAMPLE) == 3
    assert wake.sample_index(instants, RELEASE + 3 * SAMPLE) == 3
    with pytest.raises(DataError):
        wake.sample_index(instants, RELEASE + 9.5 * SAMPLE)


# within-sample drift

SETTLED = RELEASE + 10e-6


def drift(signals, settled_from=SETTLED):
    return wake.sample_drift(TIME, signals, valid_wave(3), VDDD, RELEASE, settled_from)


def test_ramp_drifts_by_its_slope_over_fifteen_ticks():
    # 1 mV per sample gives 15/16 mV from tick 0.9 to tick 15.9, on a reset step that settles early
    ramp = 0.6 + 1e-3 * (TIME - RELEASE) / SAMPLE + np.where(TIME < RELEASE + 2e-6, 0.2, 0.0)
    instants, found = drift({"cmc": ramp, "falling": 1.2 - ramp})
    assert np.all(instants - 15 * TICK >= SETTLED)
    assert len(instants) == 27
    assert np.allclose(found["cmc"], 15e-3 / 16)
    assert np.allclose(found["falling"], -15e-3 / 16)


def test_switching_spikes_do_not_drift():
    _, found = drift({"y1": 0.6 + switching_spikes(20e-3)})
    assert np.allclose(found["y1"], 0.0)


def test_too_few_settled_samples_fail():
    with pytest.raises(DataError):
        drift({"y1": np.full_like(TIME, 0.6)}, settled_from=TIME[-1] - SAMPLE)


def test_garbled_signal_fails():
    garbled = np.full_like(TIME, 0.6)
    garbled[len(TIME) // 2] = np.nan
    with pytest.raises(DataError):
        drift({"y1": garbled})
    with pytest.raises(DataError):
        drift({"y1": garbled[:-5]})


def write_wrdata(path, names, signals):
    columns = []
    for name in names:
        columns += [TIME, signals[name]]
    np.savetxt(path, np.column_stack(columns))


def leak_record(slope1, slope2):
    """Outputs at 0.6 V and CMFB nodes at 0.4 V, each ramping by `slope` volts a sample."""
    ramp = (TIME - RELEASE) / SAMPLE
    return {
        "valid": valid_wave(3),
        "y1p": 0.7 + slope1[0] * ramp, "y1n": 0.5 + slope1[0] * ramp, "cmc1": 0.4 + slope1[1] * ramp,
        "y2p": 0.6 + slope2[0] * ramp, "y2n": 0.6 + slope2[0] * ramp, "cmc2": 0.4 + slope2[1] * ramp,
    }


def measure_leak(tmp_path, monkeypatch, slope1, slope2):
    write_wrdata(tmp_path / "wake_cmc_leak.dat", wake_cmc_leak.NAMES, leak_record(slope1, slope2))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDDD", str(VDDD))
    monkeypatch.setattr(wake_cmc_leak, "RELEASE", RELEASE)
    monkeypatch.setattr(wake_cmc_leak, "SETTLED_FROM", SETTLED)
    return wake_cmc_leak.measure()


def test_leak_bench_takes_the_worst_node_of_each_ota_in_both_orders(tmp_path, monkeypatch):
    # 1.6 mV a sample is 1.5 mV from tick 0.9 to 15.9
    first = measure_leak(tmp_path, monkeypatch, (1.6e-3, -0.8e-3), (0.0, 0.4e-3))
    assert first["ota1_drift_mv"] == pytest.approx(1.5)
    assert first["ota2_drift_mv"] == pytest.approx(0.375)
    assert first["cmc1_drift_mv"] == pytest.approx(-0.75)
    second = measure_leak(tmp_path, monkeypatch, (-0.8e-3, 1.6e-3), (0.4e-3, 0.0))
    assert second["ota1_drift_mv"] == pytest.approx(1.5)
    assert second["y1_cm_drift_mv"] == pytest.approx(-0.75)
    assert second["ota2_drift_mv"] == pytest.approx(0.375)


def test_leak_bench_fails_on_a_missing_record(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDDD", str(VDDD))
    with pytest.raises(DataError):
        wake_cmc_leak.measure()


def test_leak_bench_fails_on_a_garbled_record(tmp_path, monkeypatch):
    (tmp_path / "wake_cmc_leak.dat").write_text((CASES / "wake_cmc_leak_garbled.dat").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDDD", str(VDDD))
    with pytest.raises(DataError):
        wake_cmc_leak.measure()


# first codes against a run that never powered down

def code_record(code, input_cm, tail):
    """One code from the first VALID on, with flat input common modes and tail."""
    bits = {f"code{bit}": np.full_like(TIME, VDDD * ((code >> bit) & 1)) for bit in range(4)}
    return {"time": TIME, "valid": valid_wave(3), **bits, "sum1p": np.full_like(TIME, input_cm[0]),
            "sum1n": np.full_like(TIME, input_cm[0]), "sum2p": np.full_like(TIME, input_cm[1]),
            "sum2n": np.full_like(TIME, input_cm[1]), "tail1": np.full_like(TIME, 1.2 - tail), "vdda": np.full_like(TIME, 1.2)}


def measure_codes(monkeypatch, woken, steady):
    records = {"wake_codes": woken, "wake_steady": steady}
    monkeypatch.setattr(wake_codes, "simulate", lambda name: records[name])
    monkeypatch.setattr(wake_codes, "RELEASE", {"wake_codes": RELEASE, "wake_steady": RELEASE})
    monkeypatch.setattr(wake_codes, "STEADY_SKIP", 4)
    monkeypatch.setenv("SIGNOFF_VDDD", str(VDDD))
    return wake_codes.measure()


def test_codes_bench_compares_with_the_steady_run_in_both_orders(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    low = code_record(11, (0.30, 0.36), 0.40)
    high = code_record(12, (0.32, 0.26), 0.45)
    first = measure_codes(monkeypatch, high, low)
    assert first["shift_signed_pct_fs"] == pytest.approx(100 * 2 / 15)
    assert first["codes_differing"] == 16
    assert first["ota1_input_cm_distance_mv"] == pytest.approx(20)
    assert first["ota2_input_cm_distance_mv"] == pytest.approx(100)
    assert first["ota1_tail_vsd_distance_mv"] == pytest.approx(50)
    second = measure_codes(monkeypatch, low, high)
    assert second["shift_signed_pct_fs"] == pytest.approx(-100 * 2 / 15)
    assert second["shift_pct_fs"] == pytest.approx(100 * 2 / 15)
    assert second["ota2_input_cm_distance_mv"] == pytest.approx(100)
    assert (tmp_path / "wake_codes_samples.csv").read_text().count("\n") == 17


def test_codes_bench_fails_on_a_short_record(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    short = code_record(8, (0.3, 0.3), 0.4)
    short = {name: values[TIME < RELEASE + 12 * SAMPLE] for name, values in short.items()}
    with pytest.raises(DataError):
        measure_codes(monkeypatch, short, code_record(8, (0.3, 0.3), 0.4))


def test_inlined_deck_names_no_root():
    lines = wake_codes.inline(ROOT / "benches" / "wake_steady.sp")
    assert not any("$ROOT" in line for line in lines)
    assert not any(line.lower().startswith(".include") for line in lines)
    assert any(line.startswith(".subckt harness") for line in lines)
    assert any(str(ROOT / "build" / "rtl" / "hacmon_ctrl.vvp") in line for line in lines)


def test_codes_bench_fails_without_its_netlist(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(DataError):
        wake_codes.simulate("wake_codes")
