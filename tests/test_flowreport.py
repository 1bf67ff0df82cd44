"""Flow report reading tests"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "tools"))

import flowreport  # noqa: E402
from flowreport import ReportError  # noqa: E402


def case(name):
    return (CASES / name).read_text()


# Route violations

def test_clean_route_reads_last_iteration():
    assert flowreport.route_violations(case("route_clean.log"), case("drc_empty.rpt")) == 0


def test_violations_left_in_the_log():
    assert flowreport.route_violations(case("route_left.log"), case("drc_empty.rpt")) == 2


def test_violations_listed_in_the_report():
    assert flowreport.route_violations(case("route_clean.log"), case("drc_two.rpt")) == 2


def test_route_log_without_count_fails():
    with pytest.raises(ReportError, match="no violation count"):
        flowreport.route_violations("[INFO DRT-0195] Start 0th optimization iteration.\n", "")


# Slack

def test_worst_slack_of_both_corners():
    setup, hold, _ = flowreport.slacks(case("timing.log"))
    assert setup == pytest.approx(0.9659)
    assert hold == pytest.approx(0.0929)


def test_worst_slack_in_either_order():
    lines = ["timing slow setup -0.2500", "timing slow hold 0.0500",
             "timing fast setup 0.4000", "timing fast hold -0.0100"]
    for text in ("\n".join(lines), "\n".join(reversed(lines))):
        setup, hold, _ = flowreport.slacks(text)
        assert setup == pytest.approx(-0.25)
        assert hold == pytest.approx(-0.01)


def test_missing_corner_fails():
    text = "\n".join(line for line in case("timing.log").splitlines() if "fast hold" not in line)
    with pytest.raises(ReportError, match="fast hold"):
        flowreport.slacks(text)


def test_garbled_slack_fails():
    text = case("timing.log").replace("timing slow setup 0.9659", "timing slow setup INF")
    with pytest.raises(ReportError, match="not understood"):
        flowreport.slacks(text)


def test_unconstrained_slack_fails():
    text = case("timing.log").replace("timing fast setup 1.5227", "timing fast setup 1e+39")
    with pytest.raises(ReportError, match="unconstrained|constrained"):
        flowreport.slacks(text)


# Power

def test_power_takes_the_greater_corner():
    power, totals = flowreport.power_uw(case("finish_power.rpt"))
    assert totals["slow"] == pytest.approx(140.0)
    assert totals["fast"] == pytest.approx(211.0)
    assert power == pytest.approx(211.0)


def test_power_without_a_corner_fails():
    text = case("finish_power.rpt").split("Corner: fast")[0]
    with pytest.raises(ReportError, match="fast"):
        flowreport.power_uw(text)


def test_report_without_power_fails():
    with pytest.raises(ReportError, match="no power section"):
        flowreport.power_uw(case("timing.log"))


def test_missing_report_fails(tmp_path):
    with pytest.raises(ReportError, match="cannot read"):
        flowreport.read(tmp_path / "6_finish.rpt")
