#!/usr/bin/env python3
"""Whole-circuit calibration run"""

import os
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import rfmeas  # noqa: E402

F_RF_HZ = 2.44e9
EMF_PEAK_V = 0.02          # -30 dBm available from 50 ohm
RAMP_S = 20e-9
RESET_RELEASE_S = 200e-9   # gate bias tau is 8 kohm * 3.8 pF = 30 ns, so 5 tau after the ramp
STOP_S = 900e-9
GAIN_WINDOW_S = (20e-9, 40e-9)
STEP_S = 20e-12
CODES = range(16)

DECK = """listune calibration run
.include {header}
.include {netlist}
.include {root}/design/coils.spice
.include {root}/design/listune.spice
* Trapezoidal integration, because gear damped the tone by 0.4 dB at a 20 ps step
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

* Clock and reset through kit buffers
vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
xclk clk clk_src vdd vss sg13g2_buf_2
vrst rst_src 0 pwl(0 0 {release} 0 {release_end} {vdd})
xrst rst_n rst_src vdd vss sg13g2_buf_2

* Logic inputs, both thresholds at half supply
ain [clk rst_n dec] [clk_d rst_n_d dec_d] to_logic
.model to_logic adc_bridge(in_low={half} in_high={half} rise_delay=10p fall_delay=10p)
xdecload dec_load dec vdd vss sg13g2_buf_2

{logic}

* Bench code select for the AC sweep, transparent while sweep is 0
vsweep sweep_a 0 0
vforce0 force0_a 0 0
vforce1 force1_a 0 0
vforce2 force2_a 0 0
vforce3 force3_a 0 0
aforce [sweep_a force3_a force2_a force1_a force0_a] [sweep_d force3_d force2_d force1_d force0_d] to_logic
ankeep sweep_d keep_d not_gate
.model not_gate d_inverter(rise_delay=1p fall_delay=1p)
.model and_gate d_and(rise_delay=1p fall_delay=1p)
.model or_gate d_or(rise_delay=1p fall_delay=1p)
{select}

* Logic outputs through dac_bridge and kit buffers
aout [code3_m code2_m code1_m code0_m sample_a_d sample_b_d swap_d fast_d done_d]
+ [code3_l code2_l code1_l code0_l sample_a_l sample_b_l swap_l fast_l done_l] from_logic
.model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef={half} t_rise=100p t_fall=100p)
xb3 b3 code3_l vdd vss sg13g2_buf_2
xb2 b2 code2_l vdd vss sg13g2_buf_2
xb1 b1 code1_l vdd vss sg13g2_buf_2
xb0 b0 code0_l vdd vss sg13g2_buf_2
xbsa sample_a sample_a_l vdd vss sg13g2_buf_2
xbsb sample_b sample_b_l vdd vss sg13g2_buf_2
xbsw swap swap_l vdd vss sg13g2_buf_2
xbf fast fast_l vdd vss sg13g2_buf_2
xbd done done_l vdd vss sg13g2_buf_2
cdone done 0 20f

xdut rfin rfout vdd vss ibias clk b0 b1 b2 b3 sample_a sample_b swap fast dec listune

.save v(rfout) v(rst_n) v(done) v(b0) v(b1) v(b2) v(b3) v(vdd) i(vdd) v(emf) v(rfin)

.control
set wr_singlescale
set wr_vecnames

{analysis}
.endc
.end
"""

LOGIC = """* Calibration logic in Icarus
acal [clk_d rst_n_d dec_d]
+ [code3_d code2_d code1_d code0_d sample_a_d sample_b_d swap_d fast_d done_d] cal_logic
.model cal_logic d_cosim simulation="ivlng" sim_args=["{root}/build/rtl/cal_fsm_cosim.vvp"] delay=200p"""

# The sweep deck holds the logic at constant levels, because d_cosim does not
# restart for a second analysis in one ngspice process. Its analog netlist and
# seed equal the transient deck's, so it draws the same mismatch sample.
HELD_LOGIC = """* Logic held low for the sweep
vlogic_low logic_low 0 0
aheld [logic_low logic_low logic_low logic_low logic_low logic_low logic_low logic_low logic_low]
+ [code3_d code2_d code1_d code0_d sample_a_d sample_b_d swap_d fast_d done_d] to_logic"""

TRANSIENT = """* Calibrate from power-up
tran {step} {stop} 0 {step}
let supply_power = -v(vdd)*i(vdd)
wrdata tran.txt v(rfout) v(rst_n) v(done) v(b0) v(b1) v(b2) v(b3) supply_power"""

SWEEP = """alter vforce0 dc = {bit0}
alter vforce1 dc = {bit1}
alter vforce2 dc = {bit2}
alter vforce3 dc = {bit3}
ac lin 1 {freq} {freq}
let s21 = 2*v(rfout)/v(emf)
let s11 = (2*v(rfin) - v(emf))/v(emf)
wrdata ac_{code}.txt s21 s11
destroy all"""

SELECT = """a_keep{bit} [code{bit}_d keep_d] code{bit}_k and_gate
a_force{bit} [force{bit}_d sweep_d] code{bit}_f and_gate
a_pick{bit} [code{bit}_k code{bit}_f] code{bit}_m or_gate"""


def log(message):
    print(f"calibrate: {message}", file=sys.stderr, flush=True)


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    # Write the transient and sweep decks from one netlist
    common = dict(
        header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT,
        vdd=vdd, half=0.5 * vdd, ramp=RAMP_S, emf=EMF_PEAK_V, freq=F_RF_HZ,
        release=RESET_RELEASE_S, release_end=RESET_RELEASE_S + 100e-12,
        select="\n".join(SELECT.format(bit=bit) for bit in range(4)))
    sweep = "\n".join([f"alter vsweep dc = {vdd}"] + [
        SWEEP.format(code=code, freq=F_RF_HZ, **{f"bit{bit}": vdd * ((code >> bit) & 1) for bit in range(4)})
        for code in CODES])
    decks = [
        ("calibrate", DECK.format(logic=LOGIC.format(root=ROOT), analysis=TRANSIENT.format(
            step=STEP_S, stop=STOP_S), **common)),
        ("sweep", DECK.format(logic=HELD_LOGIC, analysis=sweep, **common)),
    ]

    # Run each deck in ngspice on one thread
    for name, deck in decks:
        deck_path = os.path.join(folder, f"{name}.sp")
        with open(deck_path, "w") as handle:
            handle.write(deck)
        log(f"running {deck_path}")
        with open(os.path.join(folder, f"{name}.log"), "w") as handle:
            result = subprocess.run(["ngspice", "-b", deck_path], cwd=folder, stdout=handle,
                                    stderr=subprocess.STDOUT)
        if result.returncode != 0:
            raise rfmeas.MeasurementError(f"ngspice exited {result.returncode}, see {name}.log")

    # Read the search result
    record = rfmeas.read_wrdata(os.path.join(folder, "tran.txt"))
    time = record.scale
    half = 0.5 * vdd
    t_release = rfmeas.crossing_time(time, record.real("v(rst_n)"), half)
    t_done = rfmeas.crossing_time(time, record.real("v(done)"), half, after=t_release)
    start, stop = t_done + GAIN_WINDOW_S[0], t_done + GAIN_WINDOW_S[1]
    at_stop = time <= stop
    chosen = sum(1 << bit for bit in range(4) if record.real(f"v(b{bit})")[at_stop][-1] > half)
    log(f"done at {t_done * 1e9:.1f} ns, code {chosen}")

    # Measure the calibrated gain of the tone and the supply power
    amplitude = rfmeas.tone_amplitude(time, record.real("v(rfout)"), F_RF_HZ, start, stop)
    cal_gain_db = 20 * np.log10(2 * amplitude / EMF_PEAK_V)
    power_w = rfmeas.window_mean(time, record.real("supply_power"), start, stop)

    # Compare with the AC sweep
    s21 = []
    s11 = []
    for code in CODES:
        table = rfmeas.read_wrdata(os.path.join(folder, f"ac_{code}.txt"))
        s21.append(rfmeas.value_at_rf(table, "s21"))
        s11.append(rfmeas.value_at_rf(table, "s11"))
    s21_db = rfmeas.db20(s21)
    s11_db = rfmeas.db20(s11)

    figures = [
        ("cal_gain_db", cal_gain_db),
        ("done_ns", (t_done - t_release) * 1e9),
        ("gain_loss_db", rfmeas.gain_loss(s21_db, chosen)),
        ("power_mw", power_w * 1e3),
        ("chosen_code", chosen),
        ("ac_peak_code", rfmeas.peak_code(s21_db)),
        ("least_s11_code", rfmeas.least_code(s11_db)),
        ("ac_gain_chosen_db", s21_db[chosen]),
    ]
    for name, value in figures:
        print(rfmeas.format_figure(name, value))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (rfmeas.MeasurementError, KeyError, OSError) as error:
        print(f"calibrate: error: {error}", file=sys.stderr)
        sys.exit(1)
