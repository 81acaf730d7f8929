import re
import sys
from pathlib import Path

import numpy as np
import pytest

from hacmon import model

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import overload_run  # noqa: E402


def test_end_codes_count_together_in_either_order():
    rows = np.array([[15, 15, 0, 3, 0, 0, 8, 15, 14],
                     [0, 0, 7, 15, 0, 15, 0, 15, 1]])
    assert list(overload_run.longest_end_run(rows)) == [3, 5]
    assert list(overload_run.longest_end_run(rows[::-1])) == [5, 3]
    assert list(overload_run.longest_end_run([14, 1, 7])) == [0]


def test_measured_loop_products():
    loop = overload_run.measured_loop()
    assert loop.k * loop.a1 == pytest.approx(1.510)
    assert loop.k * loop.a2 == pytest.approx(1.503)
    assert loop.k * loop.a0 == pytest.approx(0.746)
    assert (loop.g, loop.rho, loop.a) == (3.6, 0.776, 0.238)
    assert loop.overload_run is None


def test_drift_sets_move_one_coefficient():
    sets = dict(overload_run.coefficient_sets())
    assert len(sets) == 2 + 18
    assert sets["k x0.8"].k == pytest.approx(2.4)
    assert sets["rho x1.2"].rho == pytest.approx(0.936)
    assert sets["rho x1.2"].k == sets["plan"].k


def test_legal_inputs_stay_within_minus_one_dbfs():
    inputs = overload_run.legal_inputs(length=64, dc_step=0.1)
    assert np.max(np.abs(inputs)) == pytest.approx(10 ** (-1 / 20))
    assert inputs[0, 0] == pytest.approx(-0.8913, abs=1e-4)
    assert inputs.shape[1] == 64


@pytest.mark.parametrize("recoveries, chosen", [
    # margins min(N - 7, 16 - recovery): 1, 2, 3, fails, 4
    ({8: 5, 9: 6, 10: 9, 11: 20, 12: 12}, 12),
    ({12: 12, 10: 9, 11: 20, 9: 6, 8: 5}, 12),
    ({8: 5, 9: 6, 10: 9, 11: 20, 12: 14}, 10),
    ({5: 2, 7: 3, 8: 16, 9: 17}, None),
])
def test_count_with_the_largest_smaller_margin(recoveries, chosen):
    assert overload_run.choose_count(7, recoveries) == chosen


def test_detector_resets_the_sample_after_the_run():
    loop = model.Loop(overload_run=4)
    # 1.2 FS pegs the loop at 15 from its second code, and again after each reset
    codes = model.run(loop, [1.2] * 12)
    reset = np.nonzero(codes == model.RESET)[0]
    assert list(codes[:5]) == [14, 15, 15, 15, 15]
    assert list(reset) == [5, 11]
    states = model.states(loop, [1.2] * 12)
    assert states["y1"][6] == 0 and states["y2"][6] == 0 and states["w"][6] == 0
    assert states["y1"][5] != 0


def test_one_short_of_the_run_gives_no_reset():
    # eight end codes, then the loop leaves the rail
    u = [1.2] * 5 + [0.0] * 10
    codes = model.run(model.Loop(overload_run=9), u)
    assert np.array_equal(codes, model.run(model.Loop(overload_run=None), u))
    assert list(codes[:10]) == [14] + [15] * 8 + [5]
    assert model.run(model.Loop(overload_run=8), u)[9] == model.RESET


def test_detector_off_and_batches():
    loop = model.Loop(overload_run=None)
    assert model.RESET not in model.run(loop, [1.2] * 40)
    records = np.array([[1.2] * 12, [0.3] * 12])
    both = model.run(model.Loop(overload_run=4), records)
    assert np.array_equal(both[0], model.run(model.Loop(overload_run=4), records[0]))
    assert np.array_equal(both[1], model.run(model.Loop(overload_run=4), records[1]))


def test_model_count_matches_the_logic():
    design = (ROOT / "rtl" / "hacmon_ctrl.sv").read_text()
    found = re.findall(r"localparam int OVERLOAD_RUN\s*=\s*(\d+);", design)
    assert found == [str(model.Loop().overload_run)]


def test_worst_phase_and_rails_of_the_plan_loop():
    # With y2 railing below y1, an overload that ends a few samples after a reset leaves a run of
    # end codes one short of the count, and the loop swings on: 11 misses it at the ff_hot rails
    # and 10 catches it.
    plan = overload_run.plan_loop()
    rails = ((2.1, 1.8),)
    assert overload_run.worst_recovery(plan, 11, rails) > 16
    assert overload_run.worst_recovery(plan, 10, rails) <= 16
    u = overload_run.overload_record(14)
    codes = model.run(overload_run.railed(plan, rails[0], None), u)
    assert model.RESET not in codes


def test_y2_takes_its_own_rail():
    u = [2.0] * 30
    states = model.states(model.Loop(swing=2.0, swing_y2=1.5, overload_run=None), u)
    assert np.max(states["y2"]) == pytest.approx(1.5)
    assert np.max(states["y1"]) == pytest.approx(2.0)
