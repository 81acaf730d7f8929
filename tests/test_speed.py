import pytest

from hacmon import speed
from hacmon.spicedata import DataError

STATISTICS = """Total iterations = 9000
Transient iterations = 18000
Accepted timepoints = 3000
Rejected timepoints = 62
Total analysis time (seconds) = 50.0
Transient analysis time = 100.0
"""

DECK = """* two levels
.subckt inv y a vdd vss
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u
xn y a vss vss sg13_lv_nmos w=1u l=0.13u
.ends inv
.subckt pair y a vdd vss
x1 m a vdd vss inv
x2 y m vdd vss inv ; second stage
xc y vss cap_cmim w=5u l=5u
.ends pair
x3 out in vdd 0 pair
xtop b in vdd 0
+ inv
xdev c in vdd vdd sg13_lv_pmos w=2u l=1u
"""


def test_statistics_known_answer():
    found = speed.run_statistics(STATISTICS)
    assert found == {"points": 3000, "iterations": 9000, "seconds": 50.0}


def test_per_sample_divides_by_samples():
    found = speed.per_sample({"seconds": 50.0, "points": 3000}, 10 * speed.SAMPLE)
    assert found["seconds"] == pytest.approx(5.0)
    assert found["points"] == pytest.approx(300)


def test_timestep_too_small_fails():
    with pytest.raises(DataError):
        speed.run_statistics("doAnalyses: TRAN:  Timestep too small; time = 6.5e-05\n" + STATISTICS)


def test_stop_in_the_log_fails():
    log = "doAnalyses: TRAN:  Timestep too small; time = 9.54e-05, timestep = 3.75e-20\n"
    with pytest.raises(DataError):
        speed.run_statistics(STATISTICS, log)


def test_missing_statistic_fails():
    with pytest.raises(DataError):
        speed.run_statistics(STATISTICS.replace("Accepted timepoints = 3000\n", ""))


def test_garbled_statistic_fails():
    with pytest.raises(DataError):
        speed.run_statistics(STATISTICS.replace("= 3000", "= many"))


def test_instances_through_every_level():
    # pair holds 4, inv holds 2, plus one device at the top
    assert speed.instance_count([DECK]) == 7


def test_instances_split_over_files():
    head, tail = DECK.split("x3 out")
    assert speed.instance_count([head, "x3 out" + tail]) == 7


def test_deck_without_devices_fails():
    with pytest.raises(DataError):
        speed.instance_count(["* empty\nr1 a 0 1k\n"])


def test_missing_folder_fails(tmp_path):
    with pytest.raises(DataError):
        speed.run_folder_figures(tmp_path, 1e-6)


def test_evaluations_are_iterations_times_instances(tmp_path):
    # 9000 iterations over 10 samples on the 7 devices of DECK
    (tmp_path / "rusage.log").write_text(STATISTICS)
    (tmp_path / "run.sp").write_text(DECK)
    (tmp_path / "run.log").write_text("")
    figures = speed.run_folder_figures(tmp_path, 10 * speed.SAMPLE)
    assert figures["iterations"] == pytest.approx(900)
    assert figures["psp_instances"] == 7
    assert figures["psp_evaluations"] == pytest.approx(6300)
