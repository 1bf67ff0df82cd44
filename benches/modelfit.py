"""Model parameter fit and two-tone arithmetic"""

import math
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import rfmeas  # noqa: E402
from rfmeas import MeasurementError  # noqa: E402

F_RF_HZ = 2.44e9
OMEGA = 2 * math.pi * F_RF_HZ
R_SOURCE = 50.0
SLOPE_TOLERANCE = 0.5
PASSIVE_LINE = re.compile(r"^\s*localparam\s+real\s+([A-Z][A-Z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*;")
PASSIVE_NAMES = ("L_SECONDARY", "L_PRIMARY", "K_COUPLING", "L_DEGENERATION", "L_LOAD", "Q_COIL",
                 "C_BLOCK", "C_WINDING", "C_PAD", "C_TAP", "R_PORT")
PROBES = ("v(emf)", "v(rfin)", "v(rfout)", "v(xdut.gate_in)", "v(xdut.sense)", "v(xdut.src)",
          "i_secondary", "i_primary", "i_degeneration")


# Designed passives

def read_passives(path):
    """Designed values, one 'localparam real NAME = VALUE;' line each"""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from None
    values = {}
    for line in lines:
        match = PASSIVE_LINE.match(line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasurementError(f"{path}: '{match.group(2)}' is not a number") from None
    missing = [name for name in PASSIVE_NAMES if name not in values]
    if missing:
        raise MeasurementError(f"{path}: no value for {', '.join(missing)}")
    return values


def coil_impedance(inductance, quality):
    return OMEGA * inductance / quality + 1j * OMEGA * inductance


# Small-signal fit

def small_signal(record, c_winding):
    """Node voltages and branch currents of one AC run, each for a unit source EMF"""
    values = {}
    for name in PROBES:
        value = rfmeas.value_at_rf(record, name)
        if not np.isfinite(value):
            raise MeasurementError(f"{record.path}: {name} is not finite")
        values[name] = value
    emf = values["v(emf)"]
    if abs(emf) == 0:
        raise MeasurementError(f"{record.path}: no source EMF")
    v_gate = values["v(xdut.sense)"] / emf
    v_gs = v_gate - values["v(xdut.src)"] / emf
    if abs(v_gs) == 0 or abs(v_gate) == 0 or abs(values["i_secondary"]) == 0:
        raise MeasurementError(f"{record.path}: no signal at the M1 gate")
    return {
        "v_gate": v_gate,
        "v_gs": v_gs,
        "block_current": (values["i_secondary"] - 1j * OMEGA * c_winding * values["v(xdut.gate_in)"]) / emf,
        "source_admittance": values["i_degeneration"] / (v_gs * emf),
        "rfout": values["v(rfout)"] / emf,
        "beta": values["i_primary"] / values["i_secondary"],
        "s21": 2 * values["v(rfout)"] / emf,
        "s11": (2 * values["v(rfin)"] - emf) / emf,
    }


def gate_split(runs):
    """Gate shunt and gate-source admittance from runs whose v_gs differs from v_gate in different ratios"""
    matrix = np.array([[run["v_gate"], run["v_gs"]] for run in runs])
    current = np.array([run["block_current"] for run in runs])
    if len(runs) < 2:
        raise MeasurementError("the gate split needs two runs or more")
    ratios = matrix[:, 1] / matrix[:, 0]
    if np.ptp(np.abs(ratios)) < 0.02 and np.ptp(np.angle(ratios)) < 0.02:
        raise MeasurementError("the runs share one v_gs over v_gate ratio, so the gate current cannot be split")
    (shunt, gate_source), *_ = np.linalg.lstsq(matrix, current, rcond=None)
    return shunt, gate_source


def drain_fit(transimpedance, passives):
    """Cascode current transfer and total drain capacitance from rfout over the drain current"""
    tap_admittance = 1 / (passives["R_PORT"] + 1 / (1j * OMEGA * passives["C_TAP"]))
    tap_ratio = passives["R_PORT"] * tap_admittance
    load_admittance = 1 / coil_impedance(passives["L_LOAD"], passives["Q_COIL"]) + tap_admittance

    # The drain current leaves the drain node, so rfout is -alpha * i_d * tap / Y_drain
    measured = -tap_ratio / transimpedance
    if measured.real <= 0:
        raise MeasurementError(f"drain admittance {measured:.4g} has no positive real part")
    alpha = load_admittance.real / measured.real
    c_drain = (alpha * measured.imag - load_admittance.imag) / OMEGA
    return alpha, c_drain


def fit_parameters(per_code, altered, fit_codes, passives):
    """Corner parameters from the fit codes: 0 and 7 end the positive side, 8 and 15 the negative"""
    missing = [code for code in fit_codes if code not in per_code or code not in altered]
    if missing:
        raise MeasurementError(f"no small-signal run at fit codes {missing}")
    shunt, gate_source = gate_split([per_code[code] for code in fit_codes] + [altered[code] for code in fit_codes])
    drain_gm = np.mean([per_code[code]["source_admittance"] for code in fit_codes]) - gate_source
    transimpedance = np.mean([per_code[code]["rfout"] / (drain_gm * per_code[code]["v_gs"]) for code in fit_codes])
    alpha, c_drain = drain_fit(transimpedance, passives)
    parameters = {
        "gm": abs(drain_gm),
        "gm_delay": -np.angle(drain_gm) / OMEGA,
        "g_gs": gate_source.real,
        "c_gs": gate_source.imag / OMEGA,
        "g_shunt": shunt.real,
        "c_shunt": shunt.imag / OMEGA,
        "alpha": alpha,
        "c_drain": c_drain,
    }
    for code in fit_codes:
        parameters[f"beta_{code}"] = per_code[code]["beta"].real
    return parameters


# Two tones

def tone_levels(time, values, tones_hz, window):
    """Output levels in dBm into 50 ohm: both fundamentals and both third-order products, lower first"""
    low, high = sorted(tones_hz)
    if low == high:
        raise MeasurementError("two equal tones give no products")
    frequencies = (low, high, 2 * low - high, 2 * high - low)
    levels = [load_dbm(rfmeas.tone_amplitude(time, values, frequency, *window)) for frequency in frequencies]
    return {"fundamental": (levels[0], levels[1]), "product": (levels[2], levels[3])}


def load_dbm(amplitude_v, load_ohm=R_SOURCE):
    """Power of a sine of this peak amplitude into the load"""
    if not amplitude_v > 0:
        raise MeasurementError(f"tone amplitude {amplitude_v} is not positive")
    return 10 * math.log10(amplitude_v ** 2 / (2 * load_ohm) / 1e-3)


def emf_peak(level_dbm):
    """Peak source EMF that makes level_dbm available from 50 ohm"""
    return 2 * math.sqrt(2 * R_SOURCE * 1e-3 * 10 ** (level_dbm / 10))


def emf_dbm(emf_v):
    """Available power of a source of this peak EMF"""
    return load_dbm(emf_v / 2)


def intercept_dbm(level_dbm, levels):
    """Input intercept from one level, the worse of the lower and upper product"""
    lower = level_dbm + 0.5 * (levels["fundamental"][0] - levels["product"][0])
    upper = level_dbm + 0.5 * (levels["fundamental"][1] - levels["product"][1])
    return min(lower, upper)


def im3_slopes(levels_dbm, runs):
    """Rise of the lower and upper product for each dB of input, between two levels"""
    if len(levels_dbm) != 2 or len(runs) != 2:
        raise MeasurementError(f"{len(levels_dbm)} levels and {len(runs)} runs, two of each were expected")
    if levels_dbm[0] == levels_dbm[1]:
        raise MeasurementError("two equal levels give no slope")
    span = levels_dbm[1] - levels_dbm[0]
    return tuple((runs[1]["product"][side] - runs[0]["product"][side]) / span for side in (0, 1))


def slope_error(slopes):
    """Greatest distance of the IM3 slopes from 3 dB for each dB of input"""
    if not slopes:
        raise MeasurementError("no IM3 slope")
    for slope in slopes:
        if not math.isfinite(slope):
            raise MeasurementError(f"IM3 slope {slope} is not a number")
    return max(abs(slope - 3.0) for slope in slopes)


def gate_intercept(iip3_dbm, gate_gain):
    """Peak gate-source amplitude at the intercept, from the input intercept and the loop's voltage gain"""
    if not abs(gate_gain) > 0:
        raise MeasurementError("no gate gain")
    return emf_peak(iip3_dbm) * abs(gate_gain)


# Model output

MODEL_LINE = re.compile(r"^code\s+(\d+)\s+gain_db\s+(\S+)\s+s11_db\s+(\S+)\s+iip3_dbm\s+(\S+)\s*$")


def read_sweep(text, codes=range(16)):
    """Gain, S11 and IIP3 of every code from the model's sweep printout"""
    rows = {}
    for line in text.splitlines():
        match = MODEL_LINE.match(line.strip())
        if not match:
            continue
        code = int(match.group(1))
        try:
            figures = tuple(float(match.group(index)) for index in (2, 3, 4))
        except ValueError:
            raise MeasurementError(f"model line '{line.strip()}' holds a value that is not a number") from None
        if not all(math.isfinite(value) for value in figures):
            raise MeasurementError(f"model line '{line.strip()}' is not finite")
        if code in rows:
            raise MeasurementError(f"model printed code {code} twice")
        rows[code] = figures
    missing = [code for code in codes if code not in rows]
    if missing:
        raise MeasurementError(f"model printed no line for codes {missing}")
    return rows


def gain_error_db(model_db, circuit_db):
    """Greatest abs difference over the codes of both"""
    if set(model_db) != set(circuit_db) or not model_db:
        raise MeasurementError("model and circuit gains cover different codes")
    return max(abs(model_db[code] - circuit_db[code]) for code in model_db)


def iip3_near_peak(gains_db, iip3_dbm, window_db=0.5):
    """Least IIP3 over the codes whose gain lies within window_db of the peak"""
    peak = max(gains_db.values())
    near = [code for code, gain in gains_db.items() if gain >= peak - window_db]
    return min(iip3_dbm[code] for code in near)
