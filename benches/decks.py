"""ngspice deck runner"""

import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

from rfmeas import MeasurementError  # noqa: E402

# The kit header and netlists that signoff gives, the coils and the top level,
# as every whole-circuit deck includes them. A deck template puts this text
# after its title and fills header, netlist and root in the same format call.
CIRCUIT_INCLUDES = """.include {header}
.include {netlist}
.include {root}/design/coils.spice
.include {root}/design/listune.spice
.include {root}/benches/logic_levels.inc
"""


def write_deck(folder, name, text):
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def run_deck(folder, name, text, bench):
    """Write a deck into folder, run it in batch and refuse any failed run"""
    return run_decks(folder, [(name, text)], bench)[0]


def run_decks(folder, named_texts, bench):
    """Run several decks side by side, one ngspice process each, and refuse any failed run.

    Every deck runs to its end before a failure is raised, so each keeps its log.
    """
    started = []
    for name, text in named_texts:
        path = write_deck(folder, name, text)
        print(f"{bench}: running {path}", file=sys.stderr, flush=True)
        log_path = os.path.join(folder, f"{name}.log")
        handle = open(log_path, "w")
        process = subprocess.Popen(["ngspice", "-b", path], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
        started.append((process, handle, log_path))
    failed = []
    for process, handle, log_path in started:
        code = process.wait()
        handle.close()
        if code != 0:
            failed.append(f"ngspice exited {code}, see {log_path}")
    if failed:
        raise MeasurementError("; ".join(failed))
    return [log_path for _, _, log_path in started]


def bench_main(main, bench):
    """Run a bench's main and turn a measurement error into a message and exit status 1"""
    try:
        sys.exit(main())
    except (MeasurementError, KeyError, OSError) as error:
        print(f"{bench}: error: {error}", file=sys.stderr)
        sys.exit(1)
