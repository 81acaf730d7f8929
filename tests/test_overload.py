import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from hacmon.overload import rail_codes, recovery, sample_inputs
from hacmon.spicedata import DataError

ROOT = Path(__file__).resolve().parents[1]


def test_recovery_counts_samples_to_the_window():
    # input at code 14's level; five pegged codes, then code 14 throughout
    level14 = 13 / 15
    codes = [15] * 5 + [14] * 30
    inputs = [level14] * 35
    # the window from code 4 holds one pegged code: 0.83% FS off, inside 1%
    assert recovery(codes, inputs, 0) == 4
    assert recovery(codes, inputs, 0, tolerance_pct=0.5) == 5
    assert recovery(codes, inputs, 2) == 2


def test_a_swing_between_end_codes_is_not_recovered():
    # the first window of twelve 15s and four 0s averages to 0.5, the later ones do not
    codes = [15] * 12 + [0] * 14 + [15] * 10
    assert recovery(codes, [0.5] * len(codes), 0) is None
    settled = recovery(codes + [11, 12] * 12, [0.5] * len(codes) + [8 / 15] * 24, 0)
    assert settled is not None and settled > 20


def test_rail_codes_are_counted():
    assert rail_codes([15, 0, 12, 15, 3, 14]) == 3
    assert rail_codes([]) == 0


def test_recovery_never_reached_and_short_record():
    assert recovery([15] * 20, [0.5] * 20, 0) is None
    with pytest.raises(DataError):
        recovery([14] * 20, [13 / 15] * 20, 8)
    with pytest.raises(DataError):
        recovery([14] * 20, [13 / 15] * 19, 0)


def test_sample_inputs_average_each_sample():
    time = np.linspace(0, 4e-6, 4001)
    differential = np.where(time < 2e-6, 0.3, -0.6)
    values = sample_inputs(time, differential, np.array([1e-6, 2e-6, 3e-6]), 1e-6)
    assert values == pytest.approx([0.3, 0.3, -0.6], abs=1e-3)
    with pytest.raises(DataError):
        sample_inputs(time, differential, np.array([6e-6]), 1e-6)


def test_post_fails_without_its_records(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDDD="1.2", PYTHONPATH=str(ROOT))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "overload.py")], env=environment,
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0
    assert "boot_worst" not in result.stdout
