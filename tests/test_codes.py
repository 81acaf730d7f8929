import numpy as np
import pytest

from hacmon import codes, model
from hacmon.spicedata import DataError, read_wrdata

TICK = 1 / 16.384e6
VDDD = 1.2


def waveform(code_list, jitter=0.0):
    """Logic waveforms of CODE3..0 and VALID at 8 points a tick, VALID high from tick 6.5 to 8.0."""
    time = np.arange(len(code_list) * 16 * 8) * TICK / 8
    tick = time / TICK
    sample = np.minimum((tick // 16).astype(int), len(code_list) - 1)
    phase = tick % 16
    valid = np.where((phase >= 6.5) & (phase < 8.0), VDDD, 0.0)
    current = np.array(code_list)[sample]
    previous = np.concatenate([[0], code_list])[sample]
    shown = np.where(phase >= 6.5, current, previous)
    data = {"time": time, "valid": valid}
    for bit in range(4):
        data[f"code{bit}"] = VDDD * ((shown >> bit) & 1) + jitter
    return data


def test_level_ends_and_middle():
    assert codes.level(0) == -1.0
    assert codes.level(15) == 1.0
    assert codes.level(8) == pytest.approx(1 / 15)


def test_sample_codes_reads_each_sample():
    expected = [0, 15, 8, 7, 3, 12]
    _, found = codes.sample_codes(waveform(expected), VDDD, delay=0.75 * TICK)
    assert list(found) == expected


def test_sample_codes_bit_order_matters():
    _, found = codes.sample_codes(waveform([1, 2]), VDDD, delay=0.75 * TICK,
                                  bits=("code0", "code1", "code2", "code3"))
    assert list(found) == [8, 4]


def test_sample_codes_refuses_mid_level():
    data = waveform([5, 6])
    data["code1"] = np.full_like(data["code1"], VDDD / 2)
    with pytest.raises(DataError):
        codes.sample_codes(data, VDDD, delay=0.75 * TICK)


def test_sample_codes_without_valid_fails():
    data = waveform([5, 6])
    data["valid"] = np.zeros_like(data["valid"])
    with pytest.raises(DataError):
        codes.sample_codes(data, VDDD, delay=0.75 * TICK)


def test_mean_code_error_sign_and_scale():
    record = [8] * 32 + [11, 12] * 64
    # mean level of 11 and 12 is 8/15 = 0.5333 FS
    assert codes.mean_code_error(record, 0.5, 32, 128) == pytest.approx(100 * (8 / 15 - 0.5))
    assert codes.mean_code_error(record, 0.6, 32, 128) == pytest.approx(100 * (8 / 15 - 0.6))


def test_mean_code_error_skips_settling():
    record = [0] * 32 + [15] * 128
    assert codes.mean_code_error(record, 1.0, 32, 128) == pytest.approx(0.0)


def test_mean_code_error_short_record_fails():
    with pytest.raises(DataError):
        codes.mean_code_error([8] * 100, 0.0, 32, 128)


def test_read_wrdata_columns(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("0 1 0 2\n1e-9 3 1e-9 4\n")
    data = read_wrdata(path, ["a", "b"])
    assert list(data["b"]) == [2, 4]


@pytest.mark.parametrize("text", ["0 1 0\n1 2 1\n", "0 1 0 x\n1 2 1 3\n", "", "1 1 1 1\n0 2 0 2\n"])
def test_read_wrdata_garbled_fails(tmp_path, text):
    path = tmp_path / "run.dat"
    path.write_text(text)
    with pytest.raises(DataError):
        read_wrdata(path, ["a", "b"])


def test_read_wrdata_missing_fails(tmp_path):
    with pytest.raises(DataError):
        read_wrdata(tmp_path / "absent.dat", ["a"])


def loop_record(offset_fs, u=0.5, samples=200):
    """Codes and y1 of the ideal first integrator with an error of offset_fs in what it integrates."""
    loop = model.Loop()
    found = model.run(loop, np.full(samples, u))
    y1 = np.zeros(samples + 1)
    for n, code in enumerate(found):
        y1[n + 1] = y1[n] + loop.c1 * (u + offset_fs - codes.level(code))
    return found, y1, loop.c1


@pytest.mark.parametrize("offset_fs", [0.0, 0.002, -0.004])
def test_window_term_recovers_the_circuit_error(offset_fs):
    found, y1, c1 = loop_record(offset_fs)
    error = codes.mean_code_error(found, 0.5, 32, 128)
    corrected = error + codes.window_term(y1, 32, 128, c1)
    assert corrected == pytest.approx(100 * offset_fs, abs=1e-9)


def test_window_term_sign_and_scale():
    y1 = np.zeros(161)
    y1[160] = 0.256
    assert codes.window_term(y1, 32, 128, 1.0) == pytest.approx(0.2)
    assert codes.window_term(y1, 32, 128, 0.5) == pytest.approx(0.4)
    assert codes.window_term(-y1, 32, 128, 1.0) == pytest.approx(-0.2)


def test_window_term_needs_the_reading_after_the_window():
    with pytest.raises(DataError):
        codes.window_term(np.zeros(160), 32, 128, 1.0)
    with pytest.raises(DataError):
        codes.window_term(np.full(161, np.nan), 32, 128, 1.0)


def test_differential_fs_reads_the_pair_at_its_instants():
    time = np.linspace(0, 1e-6, 11)
    data = {"time": time, "p": 0.6 + 0.5e6 * time, "n": 0.6 - 0.1e6 * time}
    # 0.6e6 V/s apart: 0.3 V, half of full scale, at 0.5 us; the pair in the other order reads negative
    assert codes.differential_fs(data, "p", "n", [0.5e-6]) == pytest.approx([0.5])
    assert codes.differential_fs(data, "n", "p", [0.25e-6, 1e-6]) == pytest.approx([-0.25, -1.0])
