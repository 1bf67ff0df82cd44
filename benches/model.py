#!/usr/bin/env python3
"""Real-number model fit and check"""

import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import decks  # noqa: E402
import modelfit  # noqa: E402
import rfmeas  # noqa: E402
from rfmeas import MeasurementError  # noqa: E402

F_RF_HZ = 2.44e9
TONES_HZ = (2.40e9, 2.48e9)
LEVELS_DBM = (-30.0, -25.0)
TONE_CODES = (0, 7, 15)
FIT_CODES = (0, 7, 8, 15)
ALTERED_LS = "1.5n"     # degeneration coil of the second gate run
CODES = range(16)
STEP_S = 5e-12
STOP_S = 25e-9
WINDOW_S = (12.5e-9, 25e-9)   # one period of the 80 MHz spacing
MODEL_DIR = os.path.join(ROOT, "model")
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
PARAMETERS = ("gm", "gm_delay", "g_gs", "c_gs", "g_shunt", "c_shunt", "alpha", "c_drain",
              "beta_0", "beta_7", "beta_8", "beta_15", "v_ip3_gate")
PARAMETER_LINE = re.compile(r"^parameter\s+(\w+)\s+(\S+)\s*$")

DECK = """listune model bench block runs
""" + decks.CIRCUIT_INCLUDES + """* Gear, because trap stopped at ss_cold on a kit buffer's initial point
.options method=gear reltol=1e-4

.param emf_a=0 emf_b=0

* Supply and bias
vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 50u

* Tones in series through 50 ohm, pad and ESD load on rfin (estimated), 50 ohm load
vrfa emf_mid 0 dc 0 ac 1 sin(0 {{emf_a}} {freq_a})
vrfb emf emf_mid dc 0 sin(0 {{emf_b}} {freq_b})
rsrc emf rfin 50
cpad rfin 0 100f
rload rfout 0 50

* Logic held at the code under test, clock stopped
.include {root}/benches/held_code.inc

xdut rfin rfout vdd vss ibias clk b0 b1 b2 b3 sample_a sample_b swap fast dec listune

.save v(emf) v(rfin) v(rfout) v(xdut.gate_in) v(xdut.sense) v(xdut.src)
.save l.xdut.xfmr.l2#branch l.xdut.xfmr.l1#branch l.xdut.xdegen.l1#branch

.control
set wr_singlescale
set wr_vecnames

{runs}
.endc
.end
"""

SMALL_SIGNAL_RUN = """* Small signal at code {code}{about}
alterparam code = {code}
reset{alter}
ac lin 1 {freq} {freq}
let i_secondary = i(l.xdut.xfmr.l2)
let i_primary = i(l.xdut.xfmr.l1)
let i_degeneration = i(l.xdut.xdegen.l1)
wrdata {name}_{code}.txt {probes}
destroy all"""

TONE_RUN = """* Two tones at code {code}, {level:+.0f} dBm each
alterparam code = {code}
alterparam emf_a = {emf}
alterparam emf_b = {emf}
reset
tran {step} {stop} 0 {step}
wrdata {name}.txt v(rfout)
destroy all"""


def log(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


def tone_name(code, level):
    return f"tone_{code}_{level:+.0f}"


# Decks

def small_signal_runs():
    probes = " ".join(modelfit.PROBES)
    runs = [SMALL_SIGNAL_RUN.format(code=code, about="", alter="", name="ac", freq=F_RF_HZ, probes=probes)
            for code in CODES]
    runs += [SMALL_SIGNAL_RUN.format(code=code, about=f" with the degeneration coil at {ALTERED_LS}",
                                     alter=f"\nalter l.xdut.xdegen.l1 = {ALTERED_LS}", name="altered",
                                     freq=F_RF_HZ, probes=probes)
             for code in FIT_CODES]
    return runs


def tone_run(code, level):
    return TONE_RUN.format(code=code, level=level, emf=modelfit.emf_peak(level), step=STEP_S, stop=STOP_S,
                           name=tone_name(code, level))


# Model

def run_model(folder, corner, plusargs):
    """Compile the SV model with its sweep and read every code"""
    image = os.path.join(folder, f"model_{corner}.vvp")
    compile_command = ["iverilog", "-g2012", "-Wall", "-I", MODEL_DIR, f'-DCORNER="{corner}"', "-o", image,
                       os.path.join(MODEL_DIR, "listune_model.sv"), os.path.join(MODEL_DIR, "listune_model_sweep.sv")]
    result = subprocess.run(compile_command, capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasurementError(f"iverilog exited {result.returncode}: {result.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", image] + plusargs, capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasurementError(f"vvp exited {result.returncode}: {result.stdout.strip()} {result.stderr.strip()}")
    with open(os.path.join(folder, f"model_{corner}.log"), "w") as handle:
        handle.write(result.stdout)
    used = {}
    for line in result.stdout.splitlines():
        match = PARAMETER_LINE.match(line.strip())
        if match:
            used[match.group(1)] = float(match.group(2))
    return modelfit.read_sweep(result.stdout), used


def fitted_run(folder, parameters):
    """The model with every fitted parameter given as a plusarg"""
    plusargs = [f"+listune_{name}={parameters[name]:.9g}" for name in PARAMETERS]
    rows, used = run_model(folder, "tt", plusargs)
    for name in PARAMETERS:
        if name not in used or not math.isclose(used[name], parameters[name], rel_tol=1e-6, abs_tol=1e-18):
            raise MeasurementError(f"the model did not take {name} = {parameters[name]:.6g}")
    return rows


def corner_block(corner, parameters):
    """The committed set of this corner, as it is typed into the model"""
    order = (("gm", "gm_delay", "g_gs", "c_gs"), ("g_shunt", "c_shunt", "alpha", "c_drain"),
             ("beta_0", "beta_7", "beta_8", "beta_15"), ("v_ip3_gate",))
    lines = [f'end else if (corner == "{corner}") begin']
    for group in order:
        lines.append("    " + " ".join(f"{name} = {parameters[name]:.4g};" for name in group))
    return "\n".join(lines) + "\n"


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "")
    passives = modelfit.read_passives(os.path.join(MODEL_DIR, "listune_passives.svh"))

    # Run every code in AC and the fit codes again with another Ls in one deck,
    # and each two-tone run (three codes at two levels) in a deck of its own, side by side.
    # The second Ls changes the ratio of v_gs to the gate voltage, which splits the gate
    # current between the gate-source admittance and the shunt to ground.
    def deck(runs):
        return DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                           root=ROOT, vdd=vdd, freq_a=TONES_HZ[0], freq_b=TONES_HZ[1], runs="\n\n".join(runs))
    named = [("model", deck(small_signal_runs()))]
    named += [("model_" + tone_name(code, level), deck([tone_run(code, level)]))
              for code in TONE_CODES for level in LEVELS_DBM]
    decks.run_decks(folder, named, "model")

    # Split the circuit into its blocks at every code
    per_code = {}
    for code in CODES:
        record = rfmeas.read_wrdata(os.path.join(folder, f"ac_{code}.txt"))
        per_code[code] = modelfit.small_signal(record, passives["C_WINDING"])
    altered = {}
    for code in FIT_CODES:
        record = rfmeas.read_wrdata(os.path.join(folder, f"altered_{code}.txt"))
        altered[code] = modelfit.small_signal(record, passives["C_WINDING"])
    circuit_db = {code: 20 * math.log10(abs(per_code[code]["s21"])) for code in CODES}

    # Fit the small-signal parameters on the fit codes
    parameters = modelfit.fit_parameters(per_code, altered, FIT_CODES, passives)
    log(f"fitted on codes {', '.join(str(code) for code in FIT_CODES)}")

    # Read the two tones, refer each intercept to the gate
    intercepts = {}
    slopes = {}
    for code in TONE_CODES:
        levels = []
        for level in LEVELS_DBM:
            record = rfmeas.read_wrdata(os.path.join(folder, tone_name(code, level) + ".txt"))
            levels.append(modelfit.tone_levels(record.scale, record.real("v(rfout)"), TONES_HZ, WINDOW_S))
        intercepts[code] = modelfit.intercept_dbm(LEVELS_DBM[0], levels[0])
        slopes[code] = modelfit.im3_slopes(LEVELS_DBM, levels)
    gate_ip3 = {code: modelfit.gate_intercept(intercepts[code], per_code[code]["v_gs"]) for code in TONE_CODES}
    parameters["v_ip3_gate"] = min(gate_ip3.values())

    # Run the model with the fit and compare it with the transistors
    rows = fitted_run(folder, parameters)
    model_db = {code: rows[code][0] for code in CODES}
    model_iip3 = {code: rows[code][2] for code in CODES}
    model_peak = max(CODES, key=lambda code: model_db[code])
    circuit_peak = max(CODES, key=lambda code: circuit_db[code])
    with open(os.path.join(folder, "corner_set.svh"), "w") as handle:
        handle.write(corner_block(corner, parameters))

    figures = [
        ("gain_error_db", modelfit.gain_error_db(model_db, circuit_db)),
        ("iip3_dbm", modelfit.iip3_near_peak(model_db, model_iip3)),
        ("model_peak_code", model_peak),
        ("model_peak_gain_db", model_db[model_peak]),
        ("circuit_peak_code", circuit_peak),
        ("circuit_peak_gain_db", circuit_db[circuit_peak]),
        ("model_s11_peak_db", rows[model_peak][1]),
        ("circuit_s11_peak_db", 20 * math.log10(abs(per_code[model_peak]["s11"]))),
    ]
    # Judge the intercepts by their slope, because outside the 3:1 region they mean nothing
    figures.append(("im3_slope_error", modelfit.slope_error(
        [slope for code in TONE_CODES for slope in slopes[code]])))
    for code in TONE_CODES:
        figures += [(f"iip3_code_{code}_dbm", intercepts[code]),
                    (f"im3_slope_lower_code_{code}", slopes[code][0]),
                    (f"im3_slope_upper_code_{code}", slopes[code][1]),
                    (f"gate_ip3_code_{code}_mv", 1e3 * gate_ip3[code])]
    figures += [
        ("fit_gm_ms", 1e3 * parameters["gm"]),
        ("fit_gm_delay_ps", 1e12 * parameters["gm_delay"]),
        ("fit_c_gs_ff", 1e15 * parameters["c_gs"]),
        ("fit_g_gs_ms", 1e3 * parameters["g_gs"]),
        ("fit_c_shunt_ff", 1e15 * parameters["c_shunt"]),
        ("fit_g_shunt_ms", 1e3 * parameters["g_shunt"]),
        ("fit_alpha", parameters["alpha"]),
        ("fit_c_drain_ff", 1e15 * parameters["c_drain"]),
        ("fit_gate_ip3_mv", 1e3 * parameters["v_ip3_gate"]),
    ]
    figures += [(f"fit_beta_{code}", parameters[f"beta_{code}"]) for code in FIT_CODES]

    # Compare the committed set of this corner as well
    if corner in CORNERS:
        committed, _ = run_model(folder, corner, [])
        committed_db = {code: committed[code][0] for code in CODES}
        figures.append(("committed_gain_error_db", modelfit.gain_error_db(committed_db, circuit_db)))
    else:
        log(f"no committed parameter set for corner '{corner}', only the fit is compared")

    rfmeas.print_figures(figures)

    return 0


if __name__ == "__main__":
    decks.bench_main(main, "model")
