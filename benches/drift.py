#!/usr/bin/env python3
"""Held-level drift after reset release"""

import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import calibrate  # noqa: E402
import decks  # noqa: E402
import rfmeas  # noqa: E402
from rfmeas import MeasurementError  # noqa: E402

DRIFT_CODE = 8
CODE_COUNT = 16
READ_AFTER_OPEN_S = 4.5e-9     # just ahead of the strobe on the falling clock edge
LAST_SAMPLE_S = 660e-9         # release to past the 16th sample instant

# The logic runs the search as in the calibrate bench, but its code outputs
# end on spare nodes and the DAC takes one fixed code, so only the schedule
# of holds, swap and fast reaches the circuit.
LOGIC_CODE_OUT = "+ [code3_l code2_l code1_l code0_l sample_a_l"
SPARE_CODE_OUT = "+ [code3_spare code2_spare code1_spare code0_spare sample_a_l"
FIXED_CODE = """
* Tuning code held at {code}
vcode0 code0_l 0 {bit0}
vcode1 code1_l 0 {bit1}
vcode2 code2_l 0 {bit2}
vcode3 code3_l 0 {bit3}
.save v(sample_a) v(sample_b)"""

TRANSIENT = """* Run the schedule from power-up
tran {step} {stop} 0 {step}
wrdata drift.txt v(rst_n) v(sample_a) v(sample_b) v(xdut.va) v(xdut.vb)"""


def log(message):
    print(f"drift: {message}", file=sys.stderr, flush=True)


def fixed_code_logic(logic, code, vdd):
    """The calibrate bench's logic with its code outputs cut off and the code held"""
    if logic.count(LOGIC_CODE_OUT) != 1:
        raise MeasurementError("drift: the calibrate logic's code outputs were not found")
    return logic.replace(LOGIC_CODE_OUT, SPARE_CODE_OUT) + FIXED_CODE.format(
        code=code, **calibrate.code_levels(code, vdd))


def sample_instants(time, sample_a, sample_b, vdd, after):
    """Times at which a tracking hold opens, with the hold's name, in order.

    A hold opens at a sample instant when its sample line falls while the
    other line is already low. The fall of sample_b as code 0 starts, with
    sample_a still high, is not a sample instant.
    """
    time = np.asarray(time, dtype=float)
    lines = {"a": np.asarray(sample_a, dtype=float), "b": np.asarray(sample_b, dtype=float)}
    instants = []
    for name, other in (("a", "b"), ("b", "a")):
        start = after
        while True:
            try:
                edge = rfmeas.crossing_time(time, lines[name], 0.5 * vdd, rising=False, after=start)
            except MeasurementError:
                break
            if np.interp(edge, time, lines[other]) < 0.5 * vdd:
                instants.append((edge, name))
            start = edge
    return sorted(instants)


def held_values(time, hold_a, hold_b, instants, delay=READ_AFTER_OPEN_S):
    """Level of each opened hold, delay after it opens"""
    time = np.asarray(time, dtype=float)
    holds = {"a": np.asarray(hold_a, dtype=float), "b": np.asarray(hold_b, dtype=float)}
    values = []
    for edge, name in instants:
        at = edge + delay
        if at > time[-1]:
            raise MeasurementError(f"drift: the record ends before {at:.6g} s")
        values.append(float(np.interp(at, time, holds[name])))
    return np.array(values)


def fitted_drift(values):
    """Trend of a straight line fitted over the held values, from the first to the last"""
    values = np.asarray(values, dtype=float)
    if values.size < 3:
        raise MeasurementError(f"drift: {values.size} held values, at least 3 are needed")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("drift: a held value is not finite")
    index = np.arange(values.size)
    slope = np.polyfit(index, values, 1)[0]
    return float(slope * (values.size - 1))


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    code = int(calibrate.corner_parameter("drift_code", DRIFT_CODE))
    if not 0 <= code < CODE_COUNT:
        raise MeasurementError(f"drift_code {code} is not a 4-bit code")

    # Run the schedule with the code held
    release = calibrate.reset_release_s()
    log(f"code {code}, reset released at {release * 1e9:.0f} ns")
    logic = fixed_code_logic(calibrate.logic_text(vdd, release), code, vdd)
    analysis = TRANSIENT.format(step=calibrate.STEP_S, stop=release + LAST_SAMPLE_S)
    decks.run_deck(folder, "drift", calibrate.DECK.format(
        logic=logic, analysis=analysis, **calibrate.deck_fields(vdd)), "drift")

    # Read the hold that opens at each sample instant
    record = rfmeas.read_wrdata(os.path.join(folder, "drift.txt"))
    time = record.scale
    released = rfmeas.crossing_time(time, record.real("v(rst_n)"), 0.5 * vdd)
    instants = sample_instants(time, record.real("v(sample_a)"), record.real("v(sample_b)"), vdd, released)
    if len(instants) != CODE_COUNT:
        raise MeasurementError(f"drift: {len(instants)} sample instants after release, "
                               f"{CODE_COUNT} were expected")
    held = held_values(time, record.real("v(xdut.va)"), record.real("v(xdut.vb)"), instants)
    for index, ((edge, name), value) in enumerate(zip(instants, held)):
        log(f"code period {index:2d}: hold {name.upper()} opens at {(edge - released) * 1e9:6.1f} ns, "
            f"{value * 1e3:8.3f} mV")

    drift = fitted_drift(held)
    rfmeas.print_figures([
        ("hold_drift_mv", abs(drift) * 1e3),
        ("hold_drift_signed_mv", drift * 1e3),
        ("held_span_mv", (held.max() - held.min()) * 1e3),
        ("held_first_v", held[0]),
    ])
    return 0


if __name__ == "__main__":
    decks.bench_main(main, "drift")
