"""Datasheet curves"""

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import calibrate  # noqa: E402
import rfmeas  # noqa: E402
from rfmeas import MeasurementError  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
CORNER_VDD = {"tt": 1.20, "ss_hot": 1.08, "ss_cold": 1.08, "ff_cold": 1.32}
CODES = range(16)
F_RF_GHZ = 2.44
SPARAM_BAND_GHZ = (0.5, 6.0)
NETLIST = "lna_core and tune_gm extracted"
SIZE = (6.4, 4.0)
DPI = 100


def log(message):
    print(f"plots: {message}", flush=True)


def run_folder(runs, bench, corner):
    folder = os.path.join(runs, f"{bench}.{corner}", "spec", bench, corner)
    if not os.path.isdir(folder):
        raise MeasurementError(f"{folder}: no run folder, run signoff sim {bench} --corner {corner} first")
    return folder


def report_status(runs):
    for corner in CORNERS:
        for bench in ("sparam", "noise", "calibrate"):
            path = os.path.join(runs, f"{bench}.{corner}.log")
            status = "no log"
            if os.path.isfile(path):
                lines = [line for line in open(path).read().splitlines() if "exit status" in line]
                status = lines[-1] if lines else "no exit status in the log"
            log(f"{bench}.{corner}: {status}")


def chosen_code(runs, corner):
    """Code that the search left applied, read from the calibrate run's transient the way the bench reads it."""
    record = rfmeas.read_wrdata(os.path.join(run_folder(runs, "calibrate", corner), "tran.txt"))
    vdd = CORNER_VDD[corner]
    release, finish = calibrate.search_times(record.scale, record.real("v(rst_n)"), record.real("v(done)"), vdd)
    bits = [record.real(f"v(b{bit})") for bit in range(4)]
    code = calibrate.code_at(record.scale, bits, finish + calibrate.GAIN_WINDOW_S[1], vdd)
    return code, record, release, finish


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    log(f"wrote {path} ({os.path.getsize(path) / 1024:.0f} kB)")


def plot_sparam(runs, chosen, path):
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(SIZE[0], 5.0))
    for corner in CORNERS:
        code = chosen[corner]
        sweep = rfmeas.read_wrdata(os.path.join(run_folder(runs, "sparam", corner), f"sp_{code}.txt"))
        frequency = sweep.scale / 1e9
        keep = (frequency >= SPARAM_BAND_GHZ[0]) & (frequency <= SPARAM_BAND_GHZ[1])
        label = f"{corner}, code {code}"
        upper.plot(frequency[keep], rfmeas.db20(sweep.complex("S_2_1"))[keep], label=label)
        lower.plot(frequency[keep], rfmeas.db20(sweep.complex("S_1_1"))[keep], label=label)

    upper.set_ylabel("S21 (dB)")
    lower.set_ylabel("S11 (dB)")
    lower.set_xlabel("Frequency (GHz)")
    for axes in (upper, lower):
        axes.axvline(F_RF_GHZ, color="grey", linewidth=0.8, linestyle="--")
        axes.grid(True, alpha=0.3)
    upper.legend(fontsize=8)
    upper.set_title(f"S21 and S11 at the chosen code, {NETLIST}", fontsize=10)
    save(figure, path)


def plot_noise(runs, path):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        folder = run_folder(runs, "noise", corner)
        nf_db = []
        for code in CODES:
            noise = rfmeas.read_wrdata(os.path.join(folder, f"noise_{code}.txt"))
            nf_db.append(float(rfmeas.noise_figure_db(noise.real("sv_in")[noise.row_at(calibrate.F_RF_HZ)])))
        axes.plot(list(CODES), nf_db, marker="o", markersize=3, label=corner)

    axes.axhline(4.5, color="red", linewidth=0.8, linestyle="--", label="limit 4.5 dB")
    axes.set_xlabel("Tuning code")
    axes.set_ylabel("Noise figure at 2.44 GHz (dB)")
    axes.set_xticks(list(CODES))
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    axes.set_title(f"Noise figure from .noise at every corner, {NETLIST}", fontsize=10)
    save(figure, path)


def plot_gain(runs, chosen, path):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        folder = run_folder(runs, "sparam", corner)
        s21 = [rfmeas.value_at_rf(rfmeas.read_wrdata(os.path.join(folder, f"sp244_{code}.txt")), "S_2_1")
               for code in CODES]
        s21_db = rfmeas.db20(s21)
        line, = axes.plot(list(CODES), s21_db, marker="o", markersize=3, label=corner)
        code = chosen[corner]
        axes.plot([code], [s21_db[code]], marker="*", markersize=12, color=line.get_color(),
                  markeredgecolor="black", linestyle="none")

    axes.plot([], [], marker="*", markersize=10, color="white", markeredgecolor="black",
              linestyle="none", label="chosen code")
    axes.set_xlabel("Tuning code")
    axes.set_ylabel("S21 at 2.44 GHz (dB)")
    axes.set_xticks(list(CODES))
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8, loc="center right")
    axes.set_title(f"Gain against code at every corner, {NETLIST}", fontsize=10)
    save(figure, path)


def plot_calibration(record, release, finish, code, path):
    vdd = CORNER_VDD["tt"]
    time_ns = record.scale * 1e9
    levels = np.array([record.real(f"v(b{bit})") for bit in range(4)])
    codes = ((levels > 0.5 * vdd) * (1 << np.arange(4))[:, None]).sum(axis=0)
    hold_a = record.real("v(xdut.va)") * 1e3
    hold_b = record.real("v(xdut.vb)") * 1e3

    # Show the search only, thinned, because the power-up swing hides the held steps
    keep = np.nonzero(time_ns >= release * 1e9 - 20)[0]
    keep = keep[::max(1, keep.size // 4000)]

    figure, (upper, middle, lower) = plt.subplots(3, 1, sharex=True, figsize=(SIZE[0], 6.0))
    upper.plot(time_ns[keep], hold_a[keep], label="hold A (va)", linewidth=0.9)
    upper.plot(time_ns[keep], hold_b[keep], label="hold B (vb)", linewidth=0.9)
    upper.set_ylabel("Held output (mV)")
    upper.legend(fontsize=8)

    middle.plot(time_ns[keep], (hold_a - hold_b)[keep], linewidth=0.9, color="purple")
    middle.set_ylabel("va - vb (mV)")

    lower.step(time_ns[keep], codes[keep], where="post", linewidth=0.9, color="black")
    lower.set_ylabel("Applied code")
    lower.set_yticks([0, 3, 7, 11, 15])
    lower.set_xlabel("Time from power-up (ns)")

    for axes in (upper, middle, lower):
        axes.axvline(release * 1e9, color="grey", linewidth=0.8, linestyle="--")
        axes.axvline(finish * 1e9, color="red", linewidth=0.8, linestyle="--")
        axes.grid(True, alpha=0.3)
    lower.annotate("rst_n", (release * 1e9, 3), xytext=(4, -10), textcoords="offset points", fontsize=8)
    lower.annotate(f"done, code {code}", (finish * 1e9, 3), xytext=(-4, -10), textcoords="offset points",
                   fontsize=8, ha="right", color="red")
    upper.set_title(f"Calibration transient at tt, {NETLIST}, logic in d_cosim", fontsize=10)
    save(figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw the datasheet curves from signoff sim run folders")
    parser.add_argument("runs", help="folder holding BENCH.CORNER run folders")
    parser.add_argument("out", help="folder for the PNGs")
    args = parser.parse_args(argv)

    report_status(args.runs)
    try:
        chosen = {}
        for corner in CORNERS:
            code, record, release, finish = chosen_code(args.runs, corner)
            chosen[corner] = code
            log(f"{corner}: done {1e9 * (finish - release):.1f} ns after release, code {code}")
            if corner == "tt":
                transient = (record, release, finish, code)

        plot_sparam(args.runs, chosen, os.path.join(args.out, "plot_sparam.png"))
        plot_noise(args.runs, os.path.join(args.out, "plot_nf.png"))
        plot_gain(args.runs, chosen, os.path.join(args.out, "plot_gain.png"))
        plot_calibration(*transient, os.path.join(args.out, "plot_calibration.png"))
    except (MeasurementError, OSError, KeyError) as error:
        print(f"plots: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
