import importlib.util
from pathlib import Path

import numpy as np
import pytest

from hacmon import bench, held
from hacmon.spicedata import DataError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("held_bench", ROOT / "benches" / "held.py")
held_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(held_bench)

TRACK, HOLD, STEPPED = held_bench.TRACK, held_bench.HOLD, held_bench.STEPPED
VDDD = 1.2


def island(time, start, tracked, error, attenuation, drop=-0.15, step=0.1, vcmi=0.2):
    """Top and mean bottom of one side whose charge moves by `error` (input-referred) at SMPT."""
    track, hold, stepped = start + TRACK, start + HOLD, start + STEPPED
    opened = (time >= track + 0.02 * bench.TICK) & (time < hold)
    bottom = np.full_like(time, tracked)
    bottom = np.where(opened | (time >= hold), tracked + drop, bottom)
    top = np.full_like(time, vcmi)
    top = np.where(opened | (time >= hold), vcmi + attenuation * (drop - error), top)
    after = time >= hold + 0.5 * bench.TICK
    bottom = np.where(after, bottom + step, bottom)
    top = np.where(after, top + attenuation * step, top)
    return top, bottom


def phases(time, start):
    position = (time - start) / bench.TICK
    smp = np.where((position >= 0.5) & (position < 8.0), VDDD, 0.0)
    smpt = np.where((position >= 0.5) & (position < 7.5), VDDD, 0.0)
    gate = np.where((position >= 0.5) & (position < 8.0), VDDD + 0.6, 0.0)
    return smp, smpt, gate


def record(errors, attenuation=0.95, samples=6, points_per_sample=1601):
    """A bench record with held errors (p, n) in volts for each measured sample."""
    time = np.linspace(0, samples * bench.SAMPLE, samples * points_per_sample)
    data = {name: np.zeros_like(time) for name in held_bench.NAMES}
    for sample in range(samples):
        start = sample * bench.SAMPLE
        inside = (time >= start) & (time < start + bench.SAMPLE)
        error_p, error_n = errors.get(sample, (0.0, 0.0))
        top_p, bottom_p = island(time, start, 0.75, error_p, attenuation)
        top_n, bottom_n = island(time, start, 0.45, error_n, attenuation, step=-0.05)
        smp, smpt, gate = phases(time, start)
        for name, values in (("topp", top_p), ("botp", bottom_p), ("topn", top_n), ("botn", bottom_n),
                             ("smp", smp), ("smpt", smpt), ("gatep", gate), ("gaten", gate)):
            data[name][inside] = values[inside]
    return time, data


def at_sample(sample):
    start = sample * bench.SAMPLE
    return start + TRACK, start + HOLD, start + STEPPED


def test_known_charge_error_comes_back():
    time, data = record({2: (0.3e-3, -0.2e-3)}, attenuation=0.9)
    error, tracked = held.held_error(time, data, *at_sample(2))
    assert error == pytest.approx(0.5e-3, rel=1e-6)
    assert tracked == pytest.approx(0.3, rel=1e-9)


def test_a_plain_bottom_plate_move_is_no_error():
    # the bottoms fall by 150 mV after SMPT opens, and the island only follows them
    time, data = record({}, attenuation=0.9)
    error, _ = held.held_error(time, data, *at_sample(3))
    assert abs(error) < 1e-9


def test_the_attenuation_is_read_from_the_step():
    time, data = record({}, attenuation=0.8)
    _, attenuation = held.island_error(time, data["topp"], data["botp"], *at_sample(1))
    assert attenuation == pytest.approx(0.8, rel=1e-9)


def test_sides_swapped_swap_the_sign():
    time, data = record({1: (0.0, 0.4e-3)})
    error, _ = held.held_error(time, data, *at_sample(1))
    assert error == pytest.approx(-0.4e-3, rel=1e-6)


def test_worst_keeps_the_largest_magnitude_in_either_order():
    assert held.worst({"p09": 0.02, "m09": -0.03}) == ("m09", -0.03)
    assert held.worst({"m09": -0.03, "p09": 0.02}) == ("m09", -0.03)
    assert held.worst({"p09": 0.04, "m09": -0.03}) == ("p09", 0.04)


def test_worst_rejects_nan_and_empty():
    with pytest.raises(DataError):
        held.worst({})
    with pytest.raises(DataError):
        held.worst({"0": float("nan"), "p05": 1e-3})


def test_read_before_the_top_plate_opens_fails():
    time, data = record({})
    start = 2 * bench.SAMPLE
    with pytest.raises(DataError, match="SMPT"):
        held.held_error(time, data, start + 7.6 * bench.TICK, start + HOLD, start + STEPPED)


def test_read_while_the_switches_conduct_fails():
    time, data = record({})
    start = 2 * bench.SAMPLE
    with pytest.raises(DataError):
        held.held_error(time, data, start + TRACK, start + 7.9 * bench.TICK, start + STEPPED)


def test_no_bottom_plate_step_fails():
    time, data = record({})
    start = 2 * bench.SAMPLE
    with pytest.raises(DataError, match="step"):
        held.held_error(time, data, start + TRACK, start + HOLD, start + HOLD + 0.2 * bench.TICK)


def test_driven_top_plate_fails():
    time, data = record({})
    data["topp"] = np.full_like(time, 0.2)
    with pytest.raises(DataError, match="attenuation"):
        held.held_error(time, data, *at_sample(2))


def write_wrdata(path, time, data):
    columns = []
    for name in held_bench.NAMES:
        columns += [time, data[name]]
    np.savetxt(path, np.column_stack(columns))


def test_bench_prints_each_level_and_the_worst(tmp_path, monkeypatch):
    time, data = record({1: (0.1e-3, 0.0), 4: (0.0, 0.3e-3), 5: (0.2e-3, 0.0)})
    write_wrdata(tmp_path / "held.dat", time, data)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    figures = held_bench.measure()
    assert figures["held_error_pct_fs_0"] == pytest.approx(100 * 0.1e-3 / 0.6, rel=1e-5)
    assert figures["held_error_pct_fs_p09"] == pytest.approx(-100 * 0.3e-3 / 0.6, rel=1e-5)
    assert figures["held_error_pct_fs"] == pytest.approx(100 * 0.3e-3 / 0.6, rel=1e-5)
    assert figures["held_error_pct_fs_p05"] == pytest.approx(0.0, abs=1e-9)


def test_bench_fails_on_a_missing_record(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(DataError):
        held_bench.measure()


def test_bench_fails_on_a_garbled_record(tmp_path, monkeypatch):
    (tmp_path / "held.dat").write_text((CASES / "held_garbled.dat").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(DataError):
        held_bench.measure()
