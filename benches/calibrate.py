#!/usr/bin/env python3
"""Whole-circuit calibration run"""

import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import decks  # noqa: E402
import rfmeas  # noqa: E402
from rfmeas import MeasurementError  # noqa: E402

F_RF_HZ = 2.44e9
EMF_PEAK_V = 0.02          # -30 dBm available from 50 ohm
RAMP_S = 20e-9
# Release reset 580 ns after the ramp. The gate bias (8 kohm * 3.8 pF, 30 ns)
# settles by 200 ns, but tune_gm's common-gate gate node charges its 2 pF
# from a few uA and still moves the gain until about 550 ns at ss_cold,
# where a release at 400 ns left the held level drifting by 1.8 mV.
RESET_RELEASE_S = 600e-9
SEARCH_SPAN_S = 720e-9     # release to the end of the gain window
GAIN_WINDOW_S = (20e-9, 40e-9)
STEP_S = 20e-12
CODES = range(16)
FINE_START_HZ = 2.0e9
FINE_STOP_HZ = 3.0e9
FINE_POINTS = 201          # 5 MHz steps
LOGIC_MARGIN = 0.25        # a bit within this fraction of vdd of half supply is undefined
SPICE_VALUE = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?(f|p|n|u)?$")

DECK = """listune calibration run
""" + decks.CIRCUIT_INCLUDES + """* Trapezoidal integration, because gear damped the tone by 0.4 dB at a 20 ps step
.options method=trap reltol=1e-3

* Supply and bias ramped from zero in the transient, DC for the sweep
vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vss vss 0 0
ibias vdd ibias dc 50u pwl(0 0 {ramp} 50u)

* Tone through 50 ohm, pad and ESD load on rfin (estimated), 50 ohm load
vrf emf 0 dc 0 ac 1 sin(0 {emf} {freq})
rsrc emf rfin 50
cpad rfin 0 100f
rload rfout 0 50

* M1 gate capacitance offset for the gate-capacitance crossing, none by default
.param gate_cap_delta={gate_cap_delta}
cgate_cross xdut.sense vss {{gate_cap_delta}}

{logic}
cdone done 0 20f

xdut rfin rfout vdd vss ibias clk b0 b1 b2 b3 sample_a sample_b swap fast dec listune

.save v(rfout) v(rst_n) v(done) v(b0) v(b1) v(b2) v(b3) v(vdd) i(vdd) v(emf) v(rfin) v(xdut.va) v(xdut.vb)

.control
set wr_singlescale
set wr_vecnames

{analysis}
.endc
.end
"""

LOGIC = """* Clock and reset into the kit buffers
vclk clk_l 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
vrst rst_l 0 pwl(0 0 {release} 0 {release_end} {vdd})

* Logic inputs, both thresholds at half supply
ain [clk rst_n dec] [clk_d rst_n_d dec_d] to_logic
.model to_logic adc_bridge(in_low={half} in_high={half} rise_delay=10p fall_delay=10p)

* Calibration logic in Icarus
acal [clk_d rst_n_d dec_d]
+ [code3_d code2_d code1_d code0_d sample_a_d sample_b_d swap_d fast_d done_d] cal_logic
.model cal_logic d_cosim simulation="ivlng" sim_args=["{root}/build/rtl/cal_fsm_cosim.vvp"] delay=200p

* Logic outputs into the kit buffers
aout [code3_d code2_d code1_d code0_d sample_a_d sample_b_d swap_d fast_d done_d]
+ [code3_l code2_l code1_l code0_l sample_a_l sample_b_l swap_l fast_l done_l] from_logic
.model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef={half} t_rise=100p t_fall=100p)"""

# The sweep deck holds the logic at constant levels, because d_cosim does not
# restart for a second analysis in one ngspice process. Its analog netlist and
# seed equal the transient deck's, so it draws the same mismatch sample.
HELD_LOGIC = """* Logic held, code set by alter
.include {root}/benches/held_code.inc"""

TRANSIENT = """* Calibrate from power-up
tran {step} {stop} 0 {step}
let supply_voltage = v(vdd)
let supply_current = i(vdd)
wrdata tran.txt v(rfout) v(rst_n) v(done) v(b0) v(b1) v(b2) v(b3) supply_voltage supply_current v(xdut.va) v(xdut.vb)"""

SET_CODE = """alter vcode0 dc = {bit0}
alter vcode1 dc = {bit1}
alter vcode2 dc = {bit2}
alter vcode3 dc = {bit3}"""

SWEEP = """{set_code}
ac lin 1 {freq} {freq}
let s21 = 2*v(rfout)/v(emf)
let s11 = (2*v(rfin) - v(emf))/v(emf)
wrdata ac_{code}.txt s21 s11
destroy all"""

FINE = """* Find the least S11 at the chosen code
{set_code}
ac lin {points} {start} {stop}
let s11 = (2*v(rfin) - v(emf))/v(emf)
wrdata fine.txt s11
destroy all"""


def log(message):
    print(f"calibrate: {message}", file=sys.stderr, flush=True)


# Figures

def tone_gain_db(time, values, start, stop, emf_peak=EMF_PEAK_V, freq=F_RF_HZ):
    """Gain from the source EMF to rfout, where a matched source gives half its EMF."""
    amplitude = rfmeas.tone_amplitude(time, values, freq, start, stop)
    if amplitude <= 0:
        raise MeasurementError("gain: no tone at the output")
    return float(20 * np.log10(2 * amplitude / emf_peak))


def code_from_levels(levels, vdd):
    """Tuning code from the voltages of b0, b1, b2 and b3, in that order."""
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (4,):
        raise MeasurementError(f"code: {levels.size} bit levels, 4 were expected")
    if not np.all(np.isfinite(levels)):
        raise MeasurementError("code: a bit level is not finite")
    for bit, level in enumerate(levels):
        if abs(level - 0.5 * vdd) < LOGIC_MARGIN * vdd:
            raise MeasurementError(f"code: b{bit} at {level:.3g} V is neither low nor high")
    return int(sum(1 << bit for bit, level in enumerate(levels) if level > 0.5 * vdd))


def code_at(time, bits, at, vdd):
    """Code held on b0 to b3 at the last point no later than at."""
    time = np.asarray(time, dtype=float)
    before = np.nonzero(time <= at)[0]
    if before.size == 0:
        raise MeasurementError(f"code: no point at or before {at:.6g} s")
    return code_from_levels([np.asarray(bit)[before[-1]] for bit in bits], vdd)


def search_times(time, rst_n, done, vdd):
    """Reset release and the first rise of done after it, both at half supply."""
    release = rfmeas.crossing_time(time, rst_n, 0.5 * vdd)
    finish = rfmeas.crossing_time(time, done, 0.5 * vdd, after=release)
    return release, finish


def supply_power_w(time, voltage, current, start, stop):
    """Mean power delivered by the supply source over the window."""
    # ngspice gives a source's current from its positive node through the
    # source, so a supply that delivers power carries a negative current.
    power = rfmeas.window_mean(time, -np.asarray(voltage) * np.asarray(current), start, stop)
    if power <= 0:
        raise MeasurementError(f"power: {power:.4g} W is not delivered by the supply")
    return power


def least_s11_frequency(frequency, s11):
    """Frequency of the least abs(S11) in a rising sweep."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(s11))
    if frequency.size < 3 or frequency.shape != magnitude.shape:
        raise MeasurementError("S11 sweep: fewer than 3 points, or frequency and S11 differ in length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(magnitude))):
        raise MeasurementError("S11 sweep: not finite")
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("S11 sweep: frequency does not rise")
    index = int(np.argmin(magnitude))
    if index in (0, frequency.size - 1):
        log(f"least S11 at the sweep's end, {frequency[index] / 1e9:.3f} GHz")
    return float(frequency[index])


def band_centre_pct(frequency, target=F_RF_HZ):
    return 100 * abs(frequency - target) / target


# Decks

def corner_parameter(name, default=None):
    """A parameter that signoff sets with --at, under either case of its name"""
    return os.environ.get(f"SIGNOFF_{name.upper()}", os.environ.get(f"SIGNOFF_{name}", default))


def reset_release_s():
    value = corner_parameter("reset_release_ns")
    if value is None:
        return RESET_RELEASE_S
    try:
        release = float(value) * 1e-9
    except ValueError:
        raise MeasurementError(f"reset_release_ns '{value}' is not a number") from None
    if not RAMP_S < release < 1e-6:
        raise MeasurementError(f"reset_release_ns {value} lies outside the ramp's end and 1000 ns")
    return release


def gate_cap_delta():
    value = corner_parameter("gate_cap_delta", "0")
    if not SPICE_VALUE.match(value.strip()):
        raise MeasurementError(f"gate_cap_delta '{value}' is not a capacitance")
    return value.strip()


def code_levels(code, vdd):
    """Voltages of b0 to b3 for a code, as format fields bit0 to bit3"""
    return {f"bit{bit}": vdd * ((code >> bit) & 1) for bit in range(4)}


def set_code(code, vdd):
    return SET_CODE.format(**code_levels(code, vdd))


def deck_fields(vdd):
    """Fields of DECK that every whole-circuit run of this corner shares"""
    return dict(
        header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT,
        vdd=vdd, ramp=RAMP_S, emf=EMF_PEAK_V, freq=F_RF_HZ, gate_cap_delta=gate_cap_delta())


def logic_text(vdd, release):
    """The logic in d_cosim with its clock, and rst_n rising at release"""
    return LOGIC.format(vdd=vdd, half=0.5 * vdd, root=ROOT, release=release,
                        release_end=release + 100e-12)


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    common = deck_fields(vdd)
    if common["gate_cap_delta"] != "0":
        log(f"M1 gate capacitance offset {common['gate_cap_delta']}F")

    # Calibrate in the transient
    release = reset_release_s()
    if release != RESET_RELEASE_S:
        log(f"reset released at {release * 1e9:.0f} ns")
    decks.run_deck(folder, "calibrate", DECK.format(
        logic=logic_text(vdd, release), analysis=TRANSIENT.format(step=STEP_S, stop=release + SEARCH_SPAN_S), **common), "calibrate")

    # Read the search result
    record = rfmeas.read_wrdata(os.path.join(folder, "tran.txt"))
    time = record.scale
    release, finish = search_times(time, record.real("v(rst_n)"), record.real("v(done)"), vdd)
    start, stop = finish + GAIN_WINDOW_S[0], finish + GAIN_WINDOW_S[1]
    chosen = code_at(time, [record.real(f"v(b{bit})") for bit in range(4)], stop, vdd)
    log(f"done at {finish * 1e9:.1f} ns, code {chosen}")

    # Measure the calibrated gain of the tone and the supply power
    cal_gain_db = tone_gain_db(time, record.real("v(rfout)"), start, stop)
    power_w = supply_power_w(time, record.real("supply_voltage"), record.real("supply_current"),
                             start, stop)

    # Sweep every code, then the chosen code finely
    sweep = [SWEEP.format(set_code=set_code(code, vdd), freq=F_RF_HZ, code=code) for code in CODES]
    sweep.append(FINE.format(set_code=set_code(chosen, vdd), points=FINE_POINTS,
                             start=FINE_START_HZ, stop=FINE_STOP_HZ))
    decks.run_deck(folder, "sweep", DECK.format(logic=HELD_LOGIC.format(root=ROOT), analysis="\n".join(sweep), **common),
                   "calibrate")

    # Compare with the AC sweep
    s21 = []
    s11 = []
    for code in CODES:
        table = rfmeas.read_wrdata(os.path.join(folder, f"ac_{code}.txt"))
        s21.append(rfmeas.value_at_rf(table, "s21"))
        s11.append(rfmeas.value_at_rf(table, "s11"))
    s21_db = rfmeas.db20(s21)
    s11_db = rfmeas.db20(s11)

    # Take the band centre at the chosen code
    fine = rfmeas.read_wrdata(os.path.join(folder, "fine.txt"))
    if fine.rows != FINE_POINTS:
        raise MeasurementError(f"{fine.path}: {fine.rows} points, {FINE_POINTS} were expected")
    try:
        f_least = least_s11_frequency(fine.scale, fine.complex("s11"))
    except MeasurementError as error:
        raise MeasurementError(f"{fine.path}: {error}") from None

    figures = [
        ("cal_gain_db", cal_gain_db),
        ("done_ns", (finish - release) * 1e9),
        ("gain_loss_db", rfmeas.gain_loss(s21_db, chosen)),
        ("power_mw", power_w * 1e3),
        ("chosen_code", chosen),
        ("ac_peak_code", rfmeas.peak_code(s21_db)),
        ("least_s11_code", rfmeas.least_code(s11_db)),
        ("ac_gain_chosen_db", s21_db[chosen]),
        ("band_centre_pct", band_centre_pct(f_least)),
        ("band_centre_ghz", f_least / 1e9),
    ]
    rfmeas.print_figures(figures)
    return 0


if __name__ == "__main__":
    decks.bench_main(main, "calibrate")
