"""Logic bench log reading tests"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "logic"

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


def case(name):
    return (CASES / name).read_text()


# Search bench summary

def test_passing_bench_reads_its_summary():
    summary = logic.parse_bench(case("bench_pass.log"))
    assert summary["chips"] == 800
    assert summary["checks"] == 21024
    assert summary["failed"] == 0
    assert summary["loss"] == pytest.approx(0.1034)
    assert summary["done"] == pytest.approx(670.0)


def test_failed_checks_are_counted():
    summary = logic.parse_bench(case("bench_fail.log"))
    assert summary["failed"] == 3
    assert summary["loss"] == pytest.approx(0.5624)
    assert summary["done"] == pytest.approx(712.4)


def test_schedule_failures_are_counted():
    summary = logic.parse_bench(case("bench_schedule_fail.log"))
    assert summary["failed"] == 2118
    assert summary["checks"] == 21024


def test_garbled_model_line_fails():
    text = case("bench_pass.log").replace("ripple 0.141 mV", "ripple 0.141mV")
    with pytest.raises(logic.BenchError, match="line 1 not understood"):
        logic.parse_bench(text)


def test_bench_without_summary_fails():
    text = "\n".join(line for line in case("bench_pass.log").splitlines() if not line.startswith("summary"))
    with pytest.raises(logic.BenchError, match="no summary"):
        logic.parse_bench(text)


def test_bench_with_unknown_line_fails():
    text = case("bench_pass.log") + "timeout\n"
    with pytest.raises(logic.BenchError, match="not understood"):
        logic.parse_bench(text)


def test_garbled_summary_fails():
    text = case("bench_pass.log").replace("0 failed, worst", "O failed, worst")
    with pytest.raises(logic.BenchError):
        logic.parse_bench(text)


def test_bench_that_checked_nothing_fails():
    text = "summary: 0 chips, 0 checks, 0 failed, worst loss 0.0000 dB, latest done 0.0 ns\n"
    with pytest.raises(logic.BenchError, match="no chip"):
        logic.parse_bench(text)


def test_empty_bench_log_fails():
    with pytest.raises(logic.BenchError):
        logic.parse_bench("")


# Reset test summary

def test_clean_reset_reads_zero_unknowns():
    summary = logic.parse_reset(case("reset_pass.log"))
    assert summary["unknowns"] == 0
    assert summary["samples"] == 7904
    assert summary["failed"] == 0


def test_unknown_outputs_are_counted():
    summary = logic.parse_reset(case("reset_unknown.log"))
    assert summary["unknowns"] == 4


def test_reset_without_summary_fails():
    text = case("reset_unknown.log").replace("reset: 50 trials", "reset 50 trials")
    with pytest.raises(logic.BenchError):
        logic.parse_reset(text)


def test_two_summaries_fail():
    text = case("reset_pass.log") + case("reset_pass.log")
    with pytest.raises(logic.BenchError, match="more than one"):
        logic.parse_reset(text)
