import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import logic_bench  # noqa: E402


def test_counts_read_from_log():
    text = (CASES / "logic_bench_counts.log").read_text()
    assert logic_bench.parse_counts(text) == {"failures": 17, "unknown_outputs": 4}


@pytest.mark.parametrize("case", ["logic_bench_truncated.log", "logic_bench_garbled.log",
                                  "logic_bench_repeated.log"])
def test_bad_log_fails(case):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_counts((CASES / case).read_text())


def test_empty_log_fails():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_counts("")


def test_negative_count_fails():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_counts("failures = -1\nunknown_outputs = 0\n")


def test_compile_error_fails(tmp_path):
    with pytest.raises(logic_bench.BenchError, match="iverilog"):
        logic_bench.run_bench([CASES / "logic_bench_broken.sv"], tmp_path)


def test_crash_fails_despite_counts(tmp_path):
    with pytest.raises(logic_bench.BenchError, match="vvp exited"):
        logic_bench.run_bench([CASES / "logic_bench_crash.sv"], tmp_path)


def test_clean_logic_passes(tmp_path):
    assert logic_bench.run_bench(build=tmp_path) == {"failures": 0, "unknown_outputs": 0}


@pytest.mark.parametrize("line, planted", [
    ("p[P_BIT0 +: 4] = during(h, 6, 17) ? sar : MID_CODE;",
     "p[P_BIT0 +: 4] = during(h, 6, 17) ? sar : 4'b0000;"),
    ("assign units_a = {~unit_a, unit_a};", "assign units_a = {~unit_b, unit_b};"),
    ("assign units_b = {~unit_b, unit_b};", "assign units_b = {unit_b, unit_b};"),
    ("assign unit_b = ~select & {UNITS{phases[P_DAC] | ~run}};",
     "assign unit_b = {UNITS{phases[P_DAC] | ~run}};"),
    ("assign unit_a = select & {UNITS{phases[P_DAC]}};",
     "assign unit_a = select & {UNITS{phases[P_INT]}};"),
    ("p[P_SMPT]   = during(h, 1, 15);", "p[P_SMPT]   = during(h, 1, 16);"),
    ("if (pd) phase_fall <= '0;", "if (pd) phase_fall <= 'x;"),
])
def test_planted_logic_error_is_caught(tmp_path, line, planted):
    design = (ROOT / "rtl" / "hacmon_ctrl.sv").read_text()
    assert line in design
    mutant = tmp_path / "hacmon_ctrl.sv"
    mutant.write_text(design.replace(line, planted))

    counts = logic_bench.run_bench([ROOT / "rtl" / "tb_hacmon_ctrl.sv", mutant], tmp_path)
    assert counts["failures"] > 0
    if "'x" in planted:
        assert counts["unknown_outputs"] > 0
