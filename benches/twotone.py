#!/usr/bin/env python3
"""Two-tone and compression runs"""

import argparse
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import decks  # noqa: E402
import rfmeas  # noqa: E402

TONES_HZ = (2.40e9, 2.48e9)
CENTRE_HZ = 2.44e9
LEVELS_DBM = (-30.0, -25.0)
COMPRESSION_DBM = (-30.0, -24.0, -20.0, -17.0, -14.0, -12.0, -10.0, -8.0, -6.0)
CODES = (0, 7, 15)
COMPRESSION_CODE = 7
STEP_S = 5e-12
STOP_S = 40e-9
WINDOW_S = (15e-9, 40e-9)     # two beat periods of the 80 MHz spacing
R_SOURCE = 50.0

DECK = """listune two-tone and compression runs at code {code}
""" + decks.CIRCUIT_INCLUDES + """* Gear, because trap stopped at ss_cold on a kit buffer's initial point
.options method=gear reltol=1e-4

.param emf_a=0 emf_b=0 freq_a={freq_a} freq_b={freq_b}

* Supply and bias
vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 50u

* Tones in series through 50 ohm, pad and ESD load on rfin (estimated), 50 ohm load
vrfa emf_mid 0 dc 0 sin(0 {{emf_a}} {{freq_a}})
vrfb emf emf_mid dc 0 sin(0 {{emf_b}} {{freq_b}})
rsrc emf rfin 50
cpad rfin 0 100f
rload rfout 0 50

* Logic held at the code under test, clock stopped
.include {root}/benches/held_code.inc

xdut rfin rfout vdd vss ibias clk b0 b1 b2 b3 sample_a sample_b swap fast dec listune

.save v(emf) v(rfout) v(xdut.drain) v(xdut.xcore.casc)

.control
set wr_singlescale
set wr_vecnames

* Read the cascode's saturation voltage at the bias point
alterparam code = {code}
reset
op
print @n.xdut.xcore.xm2.nsg13_lv_nmos[vdss] > vdss_{code}.txt

{runs}
.endc
.end
"""

RUN = """alterparam emf_a = {emf_a}
alterparam emf_b = {emf_b}
alterparam freq_a = {freq_a}
reset
tran {step} {stop} 0 {step}
let vds_cascode = v(xdut.drain) - v(xdut.xcore.casc)
wrdata {name}.txt v(rfout) vds_cascode
destroy all"""


def emf_peak(level_dbm):
    """Peak source voltage that makes level_dbm available from 50 ohm"""
    power_w = 1e-3 * 10 ** (level_dbm / 10)
    return 2 * np.sqrt(2 * R_SOURCE * power_w)


def load_dbm(amplitude_v, load_ohm=50.0):
    """Power of a sine of this peak amplitude into the load"""
    if amplitude_v <= 0:
        raise rfmeas.MeasurementError(f"tone amplitude {amplitude_v} is not positive")
    return 10 * np.log10(amplitude_v ** 2 / (2 * load_ohm) / 1e-3)


def intercept_dbm(level_dbm, fundamental_dbm, product_dbm):
    """Input intercept from one level: the lower sideband pair decides"""
    return level_dbm + 0.5 * (fundamental_dbm - product_dbm)


def slope_db_per_db(levels_dbm, products_dbm):
    """Rise of the third-order product for each dB of input"""
    (low, high), (product_low, product_high) = levels_dbm, products_dbm
    if high == low:
        raise rfmeas.MeasurementError("two equal levels give no slope")
    return (product_high - product_low) / (high - low)


def compression_point(levels_dbm, gains_db, drop_db=1.0):
    """Input level where the gain falls drop_db below the gain at the lowest level"""
    if len(levels_dbm) != len(gains_db) or len(levels_dbm) < 2:
        raise rfmeas.MeasurementError(f"{len(levels_dbm)} levels for {len(gains_db)} gains")
    order = np.argsort(levels_dbm)
    levels = np.asarray(levels_dbm, float)[order]
    gains = np.asarray(gains_db, float)[order]
    loss = gains[0] - gains
    above = np.nonzero(loss >= drop_db)[0]
    if len(above) == 0:
        return None
    index = above[0]
    fraction = (drop_db - loss[index - 1]) / (loss[index] - loss[index - 1])
    return levels[index - 1] + fraction * (levels[index] - levels[index - 1])


def deck_text(code, runs, vdd):
    return DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                       root=ROOT, vdd=vdd, freq_a=TONES_HZ[0], freq_b=TONES_HZ[1], code=code,
                       runs="\n".join(runs))


def read_vdss(folder, code):
    """Cascode saturation voltage at the bias point of one code's deck"""
    path = os.path.join(folder, f"vdss_{code}.txt")
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise rfmeas.MeasurementError(f"{path}: file not found") from None
    for line in lines:
        if "vdss" in line and "=" in line:
            try:
                value = float(line.split("=")[1])
            except ValueError:
                break
            if np.isfinite(value) and value > 0:
                return value
            raise rfmeas.MeasurementError(f"{path}: vdss is {value}, the operating point failed")
    raise rfmeas.MeasurementError(f"{path}: no cascode vdss")


def two_tone(folder, code):
    """IIP3, IM3 slope and the cascode's least Vds over the two levels"""
    products = []
    intercepts = []
    least_vds = []
    for level in LEVELS_DBM:
        record = rfmeas.read_wrdata(os.path.join(folder, f"tt{code}_{level:+.0f}.txt"))
        time = record.scale
        output = record.real("v(rfout)")
        fundamentals = [load_dbm(rfmeas.tone_amplitude(time, output, freq, *WINDOW_S)) for freq in TONES_HZ]
        lower = 2 * TONES_HZ[0] - TONES_HZ[1]
        upper = 2 * TONES_HZ[1] - TONES_HZ[0]
        product_lower = load_dbm(rfmeas.tone_amplitude(time, output, lower, *WINDOW_S))
        product_upper = load_dbm(rfmeas.tone_amplitude(time, output, upper, *WINDOW_S))
        intercepts.append(min(intercept_dbm(level, fundamentals[0], product_lower),
                              intercept_dbm(level, fundamentals[1], product_upper)))
        products.append(max(product_lower, product_upper))
        inside = (time >= WINDOW_S[0]) & (time <= WINDOW_S[1])
        least_vds.append(float(np.min(record.real("vds_cascode")[inside])))
    return intercepts, slope_db_per_db(LEVELS_DBM, products), least_vds


def compression(folder, code):
    gains = []
    for level in COMPRESSION_DBM:
        record = rfmeas.read_wrdata(os.path.join(folder, f"p1_{level:+.0f}.txt"))
        amplitude = rfmeas.tone_amplitude(record.scale, record.real("v(rfout)"), CENTRE_HZ, *WINDOW_S)
        gains.append(load_dbm(amplitude) - level)
    return compression_point(COMPRESSION_DBM, gains), gains[0]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--no-compression", action="store_true", help="leave out the single-tone sweep")
    args = parser.parse_args(argv)
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    # Run two levels of two tones at each code, and the single-tone sweep at the centre code
    for code in CODES:
        runs = [RUN.format(emf_a=emf_peak(level), emf_b=emf_peak(level), freq_a=TONES_HZ[0], step=STEP_S, stop=STOP_S,
                           name=f"tt{code}_{level:+.0f}") for level in LEVELS_DBM]
        if code == COMPRESSION_CODE and not args.no_compression:
            runs += [RUN.format(emf_a=emf_peak(level), emf_b=0, freq_a=CENTRE_HZ, step=STEP_S, stop=STOP_S,
                                name=f"p1_{level:+.0f}") for level in COMPRESSION_DBM]
        decks.run_deck(folder, f"twotone_{code}", deck_text(code, runs, vdd), "twotone")

    # Report each code, then the worst
    worst_intercept = None
    for code in CODES:
        vdss = read_vdss(folder, code)
        intercepts, slope, least_vds = two_tone(folder, code)
        print(rfmeas.format_figure(f"cascode_vdss_code_{code}_v", vdss))
        print(rfmeas.format_figure(f"iip3_code_{code}_dbm", intercepts[0]))
        print(rfmeas.format_figure(f"iip3_high_code_{code}_dbm", intercepts[1]))
        print(rfmeas.format_figure(f"im3_slope_code_{code}", slope))
        print(rfmeas.format_figure(f"vds_margin_code_{code}_v", least_vds[-1] - vdss))
        worst_intercept = intercepts[0] if worst_intercept is None else min(worst_intercept, intercepts[0])
    print(rfmeas.format_figure("iip3_dbm", worst_intercept))
    if not args.no_compression:
        point, small_gain = compression(folder, COMPRESSION_CODE)
        print(rfmeas.format_figure("gain_small_db", small_gain))
        if point is None:
            print(f"note: gain not compressed by 1 dB up to {COMPRESSION_DBM[-1]} dBm")
        else:
            print(rfmeas.format_figure("p1db_in_dbm", point))


if __name__ == "__main__":
    decks.bench_main(main, "twotone")
