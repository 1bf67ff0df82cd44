#!/usr/bin/env python3
"""Calibration logic bench"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

from rfmeas import print_figures  # noqa: E402

NUMBER = r"[+-]?\d+(?:\.\d+)?"
MAX_SHOWN = 20
FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\d+[a-z]s\)$")

BENCH_LINES = [
    ("model", re.compile(rf"^model: corner \w+ detector settles to 1 % in {NUMBER} ns, ripple {NUMBER} mV, "
                         rf"vtune {NUMBER} ns fast and {NUMBER} ns slow$")),
    ("progress", re.compile(r"^corner \w+: \d+ of \d+ chips$")),
    ("fail", re.compile(r"^FAIL \w+ chip \d+: .+$")),
    ("corner", re.compile(rf"^corner \w+: \d+ chips, \d+ checks, \d+ failed, worst loss {NUMBER} dB, "
                          rf"latest done {NUMBER} ns$")),
    ("codes", re.compile(r"^corner \w+ chosen codes:( \d+){16}$")),
    ("summary", re.compile(rf"^summary: (?P<chips>\d+) chips, (?P<checks>\d+) checks, (?P<failed>\d+) failed, "
                           rf"worst loss (?P<loss>{NUMBER}) dB, latest done (?P<done>{NUMBER}) ns$")),
    ("finish", FINISH),
]

RESET_LINES = [
    ("unknown", re.compile(rf"^unknown outputs: \d+ at {NUMBER} ns, .+$")),
    ("fail", re.compile(r"^FAIL trial \d+: .+$")),
    ("summary", re.compile(r"^reset: (?P<trials>\d+) trials, (?P<samples>\d+) samples, "
                           r"(?P<unknowns>\d+) unknown outputs, (?P<failed>\d+) failed$")),
    ("finish", FINISH),
]


class BenchError(Exception):
    pass


def parse(text, grammar, name):
    """Read a testbench log whose every line must match the grammar, and return its summary."""
    summary = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.rstrip()
        if not line:
            continue
        for kind, pattern in grammar:
            match = pattern.match(line)
            if match:
                break
        else:
            raise BenchError(f"{name}: line {number} not understood: {line!r}")
        if kind == "summary":
            if summary is not None:
                raise BenchError(f"{name}: more than one summary")
            summary = {key: float(value) if "." in value else int(value)
                       for key, value in match.groupdict().items()}
    if summary is None:
        raise BenchError(f"{name}: no summary")
    return summary


def parse_bench(text):
    summary = parse(text, BENCH_LINES, "logic_tb")
    if summary["chips"] == 0 or summary["checks"] == 0:
        raise BenchError("logic_tb: no chip was checked")
    return summary


def parse_reset(text):
    summary = parse(text, RESET_LINES, "logic_reset_tb")
    if summary["samples"] == 0:
        raise BenchError("logic_reset_tb: no output was sampled")
    return summary


def report(message):
    print(f"logic: {message}", file=sys.stderr, flush=True)


def run(command, work):
    report(" ".join(str(part) for part in command))
    result = subprocess.run(command, cwd=work, capture_output=True, text=True)
    if result.returncode != 0:
        sys.stderr.write(result.stdout + result.stderr)
        raise BenchError(f"{Path(command[0]).name} exited with {result.returncode}")
    return result.stdout


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", default=str(ROOT / "model" / "listune_model.sv"),
                        help="real-number model source")
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "logic")))
    args = parser.parse_args()

    work = Path(args.work).resolve()
    model = str(Path(args.model).resolve())
    work.mkdir(parents=True, exist_ok=True)
    logic = ROOT / "rtl" / "cal_fsm.sv"
    try:
        for source in (logic, Path(model)):
            if not source.is_file():
                raise BenchError(f"missing {source}")

        # Compile both testbenches from this tree
        run(["iverilog", "-g2012", "-s", "logic_tb", "-o", "logic_tb.vvp", "-I", str(Path(model).parent),
             "-I", str(ROOT / "benches"), str(logic), model, str(ROOT / "benches" / "logic_tb.sv")], work)
        run(["iverilog", "-g2012", "-s", "logic_reset_tb", "-o", "logic_reset_tb.vvp", "-I", str(ROOT / "benches"),
             str(logic), str(ROOT / "benches" / "logic_reset_tb.sv")], work)

        # Run the search bench and the reset test
        bench_log = run(["vvp", "-n", "logic_tb.vvp"], work)
        (work / "logic_tb.log").write_text(bench_log)
        reset_log = run(["vvp", "-n", "logic_reset_tb.vvp"], work)
        (work / "logic_reset_tb.log").write_text(reset_log)

        # Pass on the summaries and the first failures
        shown = 0
        for line in (bench_log + reset_log).splitlines():
            if line.startswith(("FAIL", "unknown")):
                shown += 1
                if shown <= MAX_SHOWN:
                    report(line)
            elif line.startswith(("model", "corner", "summary", "reset")) and " of " not in line:
                report(line)
        bench = parse_bench(bench_log)
        reset = parse_reset(reset_log)
    except (BenchError, OSError) as error:
        report(f"error: {error}")
        return 1

    print_figures([("failures", bench["failed"] + reset["failed"]), ("reset_unknowns", reset["unknowns"]),
                   ("chips", bench["chips"]), ("search_loss_db", bench["loss"]), ("done_ns", bench["done"])])
    return 0


if __name__ == "__main__":
    sys.exit(main())
