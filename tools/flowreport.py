#!/usr/bin/env python3
"""Figures of the routed calibration logic"""

import argparse
import re
import sys
from pathlib import Path

from rfmeas import print_figures

DESIGN_PATH = Path("ihp-sg13g2") / "cal_fsm" / "base"
CORNERS = ("slow", "fast")
NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"

# A slack beyond this is an unconstrained path, not a figure
SLACK_BOUND_NS = 1000.0


class ReportError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def route_violations(route_log, drc_report):
    """Violations left by the detailed route, from its log and its DRC report."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", route_log)
    if not counts:
        raise ReportError("the detailed route log gives no violation count")
    listed = len(re.findall(r"^\s*violation type:", drc_report, re.MULTILINE))
    return max(int(counts[-1]), listed)


def slacks(timing_log):
    """Worst setup and hold slack in ns over both corners, each corner required once."""
    found = {}
    for line in timing_log.splitlines():
        if not line.startswith("timing "):
            continue
        match = re.fullmatch(rf"timing (\w+) (setup|hold) ({NUMBER})", line.strip())
        if not match:
            raise ReportError(f"timing line not understood: {line!r}")
        corner, check, value = match.group(1), match.group(2), float(match.group(3))
        if corner not in CORNERS or (corner, check) in found:
            raise ReportError(f"unexpected timing line: {line!r}")
        if abs(value) > SLACK_BOUND_NS:
            raise ReportError(f"{corner} {check} slack of {value} ns means nothing is constrained")
        found[(corner, check)] = value
    missing = [f"{corner} {check}" for corner in CORNERS for check in ("setup", "hold")
               if (corner, check) not in found]
    if missing:
        raise ReportError(f"no slack for {', '.join(missing)}")
    setup = min(found[(corner, "setup")] for corner in CORNERS)
    hold = min(found[(corner, "hold")] for corner in CORNERS)
    return setup, hold, found


def power_uw(finish_report):
    """Greatest total power over the corners of the flow's power report, in uW."""
    section = finish_report.split("finish report_power", 1)
    if len(section) < 2:
        raise ReportError("the finish report has no power section")
    totals = {}
    corner = None
    for line in section[1].splitlines():
        match = re.match(r"^Corner: (\w+)", line)
        if match:
            corner = match.group(1)
            continue
        if line.startswith("Total") and corner is not None and corner not in totals:
            fields = line.split()
            if len(fields) < 5 or not re.fullmatch(NUMBER, fields[4]):
                raise ReportError(f"power total not understood: {line!r}")
            totals[corner] = float(fields[4]) * 1e6
        if line.startswith("=====") and totals:
            break
    missing = [corner for corner in CORNERS if corner not in totals]
    if missing:
        raise ReportError(f"no power total for {', '.join(missing)}")
    return max(totals.values()), totals


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", required=True, help="the flow's WORK_HOME")
    args = parser.parse_args()
    work = Path(args.work)

    try:
        violations = route_violations(read(work / "logs" / DESIGN_PATH / "5_2_route.log"),
                                      read(work / "reports" / DESIGN_PATH / "5_route_drc.rpt"))
        setup, hold, each = slacks(read(work / "timing.log"))
        power, totals = power_uw(read(work / "reports" / DESIGN_PATH / "6_finish.rpt"))
    except ReportError as error:
        print(f"flowreport: error: {error}", file=sys.stderr)
        return 1

    for (corner, check), value in sorted(each.items()):
        print(f"flowreport: {corner} {check} slack {value:.4f} ns", file=sys.stderr)
    for corner, value in sorted(totals.items()):
        print(f"flowreport: {corner} power {value:.1f} uW", file=sys.stderr)
    print_figures([("route_violations", violations), ("setup_slack_ns", setup), ("hold_slack_ns", hold),
                   ("power_uw", power)])
    return 0


if __name__ == "__main__":
    sys.exit(main())
