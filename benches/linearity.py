#!/usr/bin/env python3
"""Two-tone linearity record over every code"""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import decks  # noqa: E402
import model  # noqa: E402
import modelfit  # noqa: E402
import rfmeas  # noqa: E402
from rfmeas import MeasurementError  # noqa: E402

LEVELS_DBM = (-40.0, -35.0, -30.0, -25.0, -20.0, -15.0)
CODES = range(16)
DECKS = 8


def log(message):
    print(f"linearity: {message}", file=sys.stderr, flush=True)


def run_group(folder, index, codes, vdd):
    runs = [model.TONE_RUN.format(code=code, level=level, emf=modelfit.emf_peak(level), step=model.STEP_S,
                                  stop=model.STOP_S, name=model.tone_name(code, level))
            for code in codes for level in LEVELS_DBM]
    deck = model.DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                             root=ROOT, vdd=vdd, freq_a=model.TONES_HZ[0], freq_b=model.TONES_HZ[1],
                             runs="\n\n".join(runs))
    decks.run_deck(folder, f"linearity_{index}", deck, "linearity")
    log(f"codes {', '.join(str(code) for code in codes)} done")


def rst_table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(str(cell).ljust(width) for cell, width in zip(header, widths)), rule]
    lines += [" ".join(str(cell).ljust(width) for cell, width in zip(row, widths)) for row in rows]
    lines.append(rule)
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=3, help="decks run at once, one ngspice thread each")
    args = parser.parse_args(argv)
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if corner not in model.CORNERS:
        raise MeasurementError(f"the model has no parameter set for corner '{corner}'")

    # Run every code at every level, the codes split over a few decks
    groups = [list(CODES)[index::DECKS] for index in range(DECKS)]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(run_group, folder, index, codes, vdd) for index, codes in enumerate(groups)]
        for future in futures:
            future.result()

    # Predict each code with the corner's committed model set
    predicted, _ = model.run_model(folder, corner, [])

    # Take the intercept at each level and the worse IM3 slope of each step
    rows = []
    worst_gap = 0.0
    slope_misses = []
    for code in CODES:
        levels = []
        for level in LEVELS_DBM:
            record = rfmeas.read_wrdata(os.path.join(folder, model.tone_name(code, level) + ".txt"))
            levels.append(modelfit.tone_levels(record.scale, record.real("v(rfout)"), model.TONES_HZ,
                                               model.WINDOW_S))
        intercepts = [modelfit.intercept_dbm(level, run) for level, run in zip(LEVELS_DBM, levels)]
        slopes = [max(modelfit.im3_slopes(LEVELS_DBM[step:step + 2], levels[step:step + 2]),
                      key=lambda slope: abs(slope - 3.0))
                  for step in range(len(LEVELS_DBM) - 1)]
        for step, slope in enumerate(slopes):
            if abs(slope - 3.0) > modelfit.SLOPE_TOLERANCE:
                slope_misses.append(f"code {code}, {LEVELS_DBM[step]:+.0f} to {LEVELS_DBM[step + 1]:+.0f} dBm "
                                    f"({slope:.2f} dB/dB)")
        reference = intercepts[LEVELS_DBM.index(-30.0)]
        gap = predicted[code][2] - reference
        worst_gap = max(worst_gap, abs(gap))
        print(rfmeas.format_figure(f"iip3_code_{code}_dbm", reference))
        print(rfmeas.format_figure(f"model_iip3_code_{code}_dbm", predicted[code][2]))
        rows.append([code, f"{predicted[code][2]:+.2f}"] + [f"{value:+.2f}" for value in intercepts]
                    + [f"{min(slopes):.2f} to {max(slopes):.2f}"])

    header = ["Code", "Model"] + [f"{level:+.0f} dBm" for level in LEVELS_DBM] + ["IM3 slope"]
    with open(os.path.join(folder, "linearity.rst"), "w") as handle:
        handle.write(rst_table(header, rows))
    print(rfmeas.format_figure("model_iip3_gap_db", worst_gap))
    print(rfmeas.format_figure("slope_misses", len(slope_misses)))
    for miss in slope_misses:
        log(f"IM3 slope off 3 by more than {modelfit.SLOPE_TOLERANCE}: {miss}")
    return 0


if __name__ == "__main__":
    decks.bench_main(main, "linearity")
