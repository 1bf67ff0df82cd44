#!/usr/bin/env python3
"""RF bench measurements"""

import argparse
import math
import os
import re
import sys

import numpy as np

BOLTZMANN = 1.380649e-23
T0_KELVIN = 290.0
Z0_OHM = 50.0
RS_OHM = 50.0
F_RF_HZ = 2.44e9
SWEEP_START_HZ = 0.1e9
SWEEP_STOP_HZ = 20e9
CODES = range(16)
WINDOW_DB = 0.5
BETA_FLOOR = 0.05
EARLY_WINDOW_S = 5e-9
LATE_START_S = 25e-9
RECORD_AFTER_KICK_S = 30e-9
TONE_MIN_PERIODS = 10

LAYOUTS = """\
Every file is written by ngspice wrdata with wr_singlescale and wr_vecnames
set, so it has one header line of vector names and then one row a point.
The first column is the scale (frequency or time). A complex vector takes
two columns under the same name, real part first. K runs over the codes
0 to 15, and a file that gives one point must have a row at 2.44 GHz.

sparam DIR
  DIR/sp_K.txt      S_1_1 S_2_1 S_1_2 S_2_2 (complex), rising sweep that
                    covers 0.1 to 20 GHz
  DIR/sp244_K.txt   S_1_1 S_2_1 S_1_2 S_2_2 (complex) at 2.44 GHz
  DIR/beta_K.txt    beta (complex primary-to-secondary current ratio)
                    at 2.44 GHz. beta_phase_deg is the worst abs(arg(beta)),
                    folded about 0 and 180 degrees, over the codes where
                    abs(beta) is 0.05 or more.

stability FILE [FILE ...]
  FILE              S_1_1 S_2_1 S_1_2 S_2_2 (complex), rising sweep that
                    covers 0.1 to 20 GHz. A relative FILE is read from
                    $SIGNOFF_DIR where it is set.

noise DIR
  DIR/noise_K.txt   sv_in out_total out_tune (real, V^2/Hz) at 2.44 GHz.
                    sv_in is referred to the source EMF, with the source
                    resistor noiseless in the deck.
  DIR/gain_K.txt    s21 (complex) at 2.44 GHz
  DIR/parts_K.txt   with --tune PREFIX: 'print all' of the noise1 plot, one
                    "name = number" line a vector; out_tune is then the sum
                    of the devices under each PREFIX (such as xdut.xtune.)

kick DIR --t0 T [--codes K ...]
  DIR/kick_K.txt    time v_rfout (real). The record must start before T
                    and run to T + 30 ns or later. --codes names the codes
                    read, 0 to 15 by default.

tone FILE --freq F --start T1 --stop T2 --column NAME
  FILE              time NAME (real). The window is cut to whole periods
                    of F from T1 and must hold 10 or more.

gainloss FILE --chosen K
  FILE              one row with the columns s21_0 to s21_15 (complex)
                    and, if wanted, s11_0 to s11_15 (complex). The scale
                    column is not used.

DIR defaults to $SIGNOFF_DIR. Results are printed as "name = number"
lines. Any error exits non-zero with a message that names the file.
"""

NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")
NOT_FINITE = re.compile(r"^[+-]?(nan|inf|infinity)$", re.IGNORECASE)


class MeasurementError(Exception):
    pass


class WrData:
    """One wrdata file: a scale column and named real or complex vectors."""

    def __init__(self, path, names, columns, table):
        self.path = path
        self.names = names
        self._columns = columns
        self._table = table

    @property
    def rows(self):
        return self._table.shape[0]

    @property
    def scale(self):
        return self._table[:, 0]

    def has(self, name):
        return name.lower() in self._columns

    def is_complex(self, name):
        return len(self._lookup(name)) == 2

    def _lookup(self, name):
        if name.lower() not in self._columns:
            raise MeasurementError(
                f"{self.path}: no column '{name}' (header has {' '.join(self.names)})")
        return self._columns[name.lower()]

    def real(self, name):
        index = self._lookup(name)
        if len(index) != 1:
            raise MeasurementError(f"{self.path}: '{name}' is complex, a real vector was expected")
        return self._table[:, index[0]].copy()

    def complex(self, name):
        index = self._lookup(name)
        if len(index) != 2:
            raise MeasurementError(f"{self.path}: '{name}' is real, a complex vector was expected")
        return self._table[:, index[0]] + 1j * self._table[:, index[1]]

    def row_at(self, frequency, tolerance=1e-6):
        """Index of the row whose scale equals frequency."""
        hits = np.nonzero(np.abs(self.scale - frequency) <= tolerance * frequency)[0]
        if hits.size == 0:
            raise MeasurementError(f"{self.path}: no row at {frequency:.6g} Hz")
        return int(hits[0])


def read_wrdata(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise MeasurementError(f"{path}: file not found") from None
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from None

    numbered = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not numbered:
        raise MeasurementError(f"{path}: empty file")

    # Parse the header
    header_line, names = numbered[0]
    if any(NUMBER.match(name) or NOT_FINITE.match(name) for name in names):
        raise MeasurementError(f"{path}: line {header_line} is not a header of vector names "
                               "(set wr_vecnames)")
    columns = {}
    position = 0
    while position < len(names):
        run = 1
        while position + run < len(names) and names[position + run].lower() == names[position].lower():
            run += 1
        key = names[position].lower()
        if run > 2:
            raise MeasurementError(f"{path}: '{names[position]}' repeats {run} times in the header")
        if key in columns:
            raise MeasurementError(f"{path}: '{names[position]}' appears twice in the header "
                                   "(set wr_singlescale)")
        if position == 0 and run != 1:
            raise MeasurementError(f"{path}: the scale '{names[0]}' has two columns")
        columns[key] = list(range(position, position + run))
        position += run

    # Parse the rows
    table = []
    for number, fields in numbered[1:]:
        if len(fields) != len(names):
            kind = "short" if len(fields) < len(names) else "long"
            raise MeasurementError(f"{path}: line {number} is {kind}: {len(fields)} fields "
                                   f"for {len(names)} columns")
        row = []
        for column, field in enumerate(fields):
            if NOT_FINITE.match(field):
                raise MeasurementError(f"{path}: line {number}: {names[column]} is {field}")
            if not NUMBER.match(field):
                raise MeasurementError(f"{path}: line {number}: '{field}' under {names[column]} "
                                       "is not a number")
            row.append(float(field))
        table.append(row)
    if not table:
        raise MeasurementError(f"{path}: header but no data rows")
    table = np.array(table)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: a value overflows")
    return WrData(path, names, columns, table)


def _finite(name, values):
    values = np.asarray(values)
    if values.size == 0:
        raise MeasurementError(f"{name}: no values")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{name}: not finite")
    return values


# Two-port figures

def rollett(s11, s21, s12, s22):
    """Rollett K and |Delta| for each point; K is infinite for a unilateral two-port."""
    s11, s21, s12, s22 = (np.asarray(s, dtype=complex) for s in (s11, s21, s12, s22))
    delta = s11 * s22 - s12 * s21
    numerator = 1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2
    with np.errstate(divide="ignore", invalid="ignore"):
        k = numerator / (2 * np.abs(s12 * s21))
    if np.any(np.isnan(k)):
        raise MeasurementError("Rollett K: undefined where S12 S21 and the numerator are both zero")
    return k, np.abs(delta)


def input_impedance(s11, z0=Z0_OHM):
    s11 = np.asarray(s11, dtype=complex)
    if np.any(s11 == 1):
        raise MeasurementError("Zin: S11 of exactly 1 is an open")
    return z0 * (1 + s11) / (1 - s11)


def db20(values):
    magnitude = np.abs(np.asarray(values))
    if np.any(magnitude == 0):
        raise MeasurementError("a zero magnitude has no value in dB")
    return 20 * np.log10(magnitude)


def fold_phase_deg(values):
    """Phase in degrees about the nearer of 0 and 180, from -90 up to 90."""
    angle = np.degrees(np.angle(np.asarray(values, dtype=complex)))
    return (angle + 90) % 180 - 90


def beta_phase(beta, floor=BETA_FLOOR):
    """Worst folded phase of beta in degrees over the codes where abs(beta) reaches floor, and its code."""
    beta = np.asarray(beta, dtype=complex)
    if beta.size == 0 or not np.all(np.isfinite(beta)):
        raise MeasurementError("beta: no values, or a value that is not finite")

    # Leave out the codes near the centre, whose phase is ill-defined
    tuned = np.nonzero(np.abs(beta) >= floor)[0]
    if tuned.size == 0:
        raise MeasurementError(f"beta: no code has |beta| >= {floor}")
    phase = np.abs(fold_phase_deg(beta[tuned]))
    worst = int(np.argmax(phase))
    return float(phase[worst]), int(tuned[worst])


def least_beta_step(beta):
    """Least fall of Re(beta) from one code to the next; negative where beta rises."""
    beta = np.asarray(beta, dtype=complex)
    if beta.size < 2 or not np.all(np.isfinite(beta)):
        raise MeasurementError("beta: fewer than two codes, or a value that is not finite")
    steps = beta.real[:-1] - beta.real[1:]
    return float(steps.min()), int(np.argmin(steps))


# Noise

def noise_factor(sv_in, rs=RS_OHM, t0=T0_KELVIN):
    """F from the amplifier noise referred to the source EMF, source resistor noiseless."""
    sv_in = _finite("sv_in", sv_in)
    if np.any(sv_in < 0):
        raise MeasurementError("sv_in: negative noise density")
    return 1 + sv_in / (4 * BOLTZMANN * t0 * rs)


def noise_figure_db(sv_in, rs=RS_OHM, t0=T0_KELVIN):
    return 10 * np.log10(noise_factor(sv_in, rs, t0))


def noise_share(group, total):
    """Share of the output noise power that a group of devices makes, 0 to 1."""
    group = _finite("group noise", group)
    total = _finite("total noise", total)
    if np.any(total <= 0):
        raise MeasurementError("total noise: not positive")
    share = group / total
    if np.any(share < 0) or np.any(share > 1 + 1e-9):
        raise MeasurementError("group noise: outside 0 to the total")
    return share


# Code selection

def codes_near_peak(gain_db, window=WINDOW_DB):
    gain_db = _finite("gain", gain_db)
    return np.nonzero(gain_db >= gain_db.max() - window - 1e-12)[0]


def worst_near_peak(gain_db, figures, worst, window=WINDOW_DB):
    """Worst figure over the codes within window of the peak gain, and its code."""
    figures = _finite("figure", figures)
    if figures.shape != np.shape(gain_db):
        raise MeasurementError("figures and gains differ in length")
    codes = codes_near_peak(gain_db, window)
    if worst == "least":
        code = codes[np.argmin(figures[codes])]
    elif worst == "greatest":
        code = codes[np.argmax(figures[codes])]
    else:
        raise ValueError(f"worst must be 'least' or 'greatest', not {worst!r}")
    return float(figures[code]), int(code)


def peak_code(gain_db):
    return int(np.argmax(_finite("gain", gain_db)))


def least_code(values):
    return int(np.argmin(_finite("figure", values)))


def gain_loss(gain_db, chosen):
    gain_db = _finite("gain", gain_db)
    if not 0 <= chosen < gain_db.size:
        raise MeasurementError(f"chosen code {chosen} is outside 0..{gain_db.size - 1}")
    return float(gain_db.max() - gain_db[chosen])


# Transient figures

def _record(time, values, name):
    time = _finite(f"{name} time", np.asarray(time, dtype=float))
    values = _finite(name, np.asarray(values, dtype=float))
    if time.shape != values.shape:
        raise MeasurementError(f"{name}: time and values differ in length")
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{name}: time runs backwards")
    return time, values


def ring_ratio(time, values, t0):
    """Largest deviation from 25 ns after the kick to the end over the largest in the first 5 ns."""
    time, values = _record(time, values, "ring")
    before = time < t0
    if not np.any(before):
        raise MeasurementError(f"ring: no point before the kick at {t0:.6g} s")
    if time[-1] < t0 + RECORD_AFTER_KICK_S:
        raise MeasurementError(f"ring: record ends at {time[-1]:.6g} s, before t0 + 30 ns")

    # Take the time-weighted baseline, because steps before the kick are not uniform
    if np.count_nonzero(before) > 1 and time[before][-1] > time[0]:
        t, v = time[before], values[before]
        base = np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (t[-1] - t[0])
    else:
        base = values[before].mean()

    deviation = np.abs(values - base)
    early = deviation[(time >= t0) & (time <= t0 + EARLY_WINDOW_S)]
    late = deviation[time >= t0 + LATE_START_S]
    if early.size == 0 or early.max() == 0:
        raise MeasurementError("ring: no response in the first 5 ns after the kick")
    return float(late.max() / early.max())


def crossing_time(time, values, level, rising=True, after=None):
    """First time after `after` that the record crosses level in the given direction, interpolated."""
    time, values = _record(time, values, "crossing")
    start = time[0] if after is None else after
    above = values > level
    if rising:
        edges = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        edges = np.nonzero(above[:-1] & ~above[1:])[0]
    crossings = time[edges] + (level - values[edges]) * (time[edges + 1] - time[edges]) / (
        values[edges + 1] - values[edges])
    crossings = crossings[crossings >= start] if after is None else crossings[crossings > start]
    if crossings.size == 0:
        direction = "rising" if rising else "falling"
        raise MeasurementError(f"crossing: no {direction} crossing of {level:.6g} after {start:.6g} s")
    return float(crossings[0])


def window_mean(time, values, start, stop):
    """Time-weighted mean of the piecewise-linear record from start to stop."""
    time, values = _record(time, values, "mean")
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasurementError(f"mean: window {start:.6g} to {stop:.6g} s is not inside the record "
                               f"{time[0]:.6g} to {time[-1]:.6g} s")
    inside = (time > start) & (time < stop)
    clipped_time = np.concatenate(([start], time[inside], [stop]))
    clipped = np.interp(clipped_time, time, values)
    return float(np.sum(0.5 * (clipped[1:] + clipped[:-1]) * np.diff(clipped_time)) / (stop - start))


def read_noise_parts(path):
    """Device noise densities (V/sqrt(Hz) at the output) from an ngspice 'print all' of the noise1 plot."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such file")
    parts = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            name, equals, value = line.rpartition("=")
            name = name.strip()
            value = value.strip()
            if not equals or not name or not NUMBER.match(value):
                raise MeasurementError(f"{path}:{number}: not a 'name = number' line: {line.strip()!r}")
            parts[name] = float(value)
    if "onoise_spectrum" not in parts:
        raise MeasurementError(f"{path}: no onoise_spectrum")
    return parts


def instance_noise(parts, prefix):
    """Output noise power (V^2/Hz) of every device whose instance path starts with prefix."""
    devices = [name for name in parts if name.startswith("onoise_") and "." in name]

    # Keep each device's own total, whose partial sources extend its name
    totals = [name for name in devices
              if not any(name != other and name.startswith(other) and name[len(other)] in "_ "
                         for other in devices)]
    chosen = [name for name in totals if name.split(".", 1)[1].startswith(prefix)]
    if not chosen:
        raise MeasurementError(f"noise: no device under {prefix}")
    return float(sum(parts[name] ** 2 for name in chosen))


def _segment_weights(theta):
    """Integrals of exp(-j theta x) and x exp(-j theta x) over 0..1."""
    theta = np.asarray(theta, dtype=float)
    whole = np.empty(theta.shape, dtype=complex)
    ramp = np.empty(theta.shape, dtype=complex)

    # Use the series for short segments to avoid cancellation in 1 - exp(-j theta)
    small = np.abs(theta) < 0.05
    a = -1j * theta[small]
    term = np.ones_like(a)
    whole_series = np.zeros_like(a)
    ramp_series = np.zeros_like(a)
    for n in range(10):
        whole_series += term / (n + 1)
        ramp_series += term / (n + 2)
        term = term * a / (n + 1)
    whole[small] = whole_series
    ramp[small] = ramp_series

    large = ~small
    t = theta[large]
    c = np.exp(-1j * t)
    whole[large] = (1 - c) / (1j * t)
    ramp[large] = 1j * c / t - (1 - c) / t ** 2
    return whole, ramp


def tone_phasor(time, values, freq, start, stop):
    """Complex amplitude at freq over whole periods from start, exact for the piecewise-linear record."""
    time, values = _record(time, values, "tone")
    if freq <= 0:
        raise MeasurementError("tone: frequency must be positive")
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasurementError(f"tone: window {start:.6g} to {stop:.6g} s is not inside the record "
                               f"{time[0]:.6g} to {time[-1]:.6g} s")
    periods = math.floor((stop - start) * freq * (1 + 1e-9))
    if periods < TONE_MIN_PERIODS:
        raise MeasurementError(f"tone: window holds {periods} periods, at least "
                               f"{TONE_MIN_PERIODS} are needed")
    end = start + periods / freq

    # Clip the record to the window
    inside = (time > start) & (time < end)
    clipped_time = np.concatenate(([start], time[inside], [end]))
    clipped = np.interp(clipped_time, time, values)

    omega = 2 * np.pi * freq
    step = np.diff(clipped_time)
    whole, ramp = _segment_weights(omega * step)
    rotation = np.exp(-1j * omega * (clipped_time[:-1] - start))
    integral = np.sum(step * rotation * (clipped[:-1] * (whole - ramp) + clipped[1:] * ramp))
    return complex(2 * integral / (end - start))


def tone_amplitude(time, values, freq, start, stop):
    return abs(tone_phasor(time, values, freq, start, stop))


# Command line

def format_figure(name, value):
    if isinstance(value, (int, np.integer)):
        return f"{name} = {int(value)}"
    return f"{name} = {float(value):.8g}"


def print_figures(figures):
    """Print (name, value) pairs as figures, refusing any value that is not finite before printing one"""
    for name, value in figures:
        if isinstance(value, (float, np.floating)) and not math.isfinite(value):
            raise MeasurementError(f"{name} is not finite")
    for name, value in figures:
        print(format_figure(name, value))


def _progress(message):
    print(f"rfmeas: {message}", file=sys.stderr)


def _folder(argument):
    folder = os.path.expandvars(argument) if argument else os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("no folder given and SIGNOFF_DIR is not set")
    if not os.path.isdir(folder):
        raise MeasurementError(f"{folder}: no such folder")
    return folder


def value_at_rf(data, name):
    return data.complex(name)[data.row_at(F_RF_HZ)]


def sweep_stability(path):
    """Least K and greatest |Delta| of one S-parameter sweep over the stability band"""
    sweep = read_wrdata(path)
    frequency = sweep.scale
    if (frequency[0] > SWEEP_START_HZ * (1 + 1e-6) or frequency[-1] < SWEEP_STOP_HZ * (1 - 1e-6)
            or np.any(np.diff(frequency) <= 0)):
        raise MeasurementError(f"{sweep.path}: sweep {frequency[0]:.6g} to {frequency[-1]:.6g} Hz "
                               "does not cover 0.1 to 20 GHz in rising order")
    try:
        k, delta = rollett(*(sweep.complex(name) for name in ("S_1_1", "S_2_1", "S_1_2", "S_2_2")))
    except MeasurementError as error:
        raise MeasurementError(f"{sweep.path}: {error}") from None
    return float(k.min()), float(delta.max())


def command_stability(args):
    folder = os.environ.get("SIGNOFF_DIR", "")
    results = [sweep_stability(os.path.join(folder, path)) for path in args.file]
    _progress(f"stability: {len(results)} sweeps read")
    return [("k_min", min(k for k, _ in results)), ("delta_max", max(delta for _, delta in results))]


def command_sparam(args):
    figures = []
    folder = _folder(args.dir)
    k_min = math.inf
    delta_max = 0.0
    s11_rf = []
    s21_rf = []
    beta_rf = []

    for code in CODES:
        # Check stability over the sweep
        k, delta = sweep_stability(os.path.join(folder, f"sp_{code}.txt"))
        k_min = min(k_min, k)
        delta_max = max(delta_max, delta)

        # Take the 2.44 GHz point
        point = read_wrdata(os.path.join(folder, f"sp244_{code}.txt"))
        s11_rf.append(value_at_rf(point, "S_1_1"))
        s21_rf.append(value_at_rf(point, "S_2_1"))
        if s11_rf[-1] == 0 or s21_rf[-1] == 0 or s11_rf[-1] == 1:
            raise MeasurementError(f"{point.path}: S11 or S21 at 2.44 GHz has no value in dB or ohms")

        ratio = read_wrdata(os.path.join(folder, f"beta_{code}.txt"))
        beta_rf.append(value_at_rf(ratio, "beta"))

    _progress(f"sparam: {len(CODES)} codes read from {folder}")
    s11_rf = np.array(s11_rf)
    s21_rf = np.array(s21_rf)
    beta_rf = np.array(beta_rf)
    s21_db = db20(s21_rf)
    s11_db = db20(s11_rf)

    # Judge the phase of beta only where the code tunes
    try:
        phase_deg, phase_code = beta_phase(beta_rf)
        step, step_code = least_beta_step(beta_rf)
    except MeasurementError as error:
        raise MeasurementError(f"{folder}: {error} at 2.44 GHz") from None

    peak = peak_code(s21_db)
    least_s11 = least_code(s11_db)
    zin = input_impedance(s11_rf)

    figures.append(("s21_cal_db", worst_near_peak(s21_db, s21_db, "least")[0]))
    figures.append(("s11_cal_db", worst_near_peak(s21_db, s11_db, "greatest")[0]))
    figures.append(("k_min", k_min))
    figures.append(("delta_max", delta_max))
    figures.append(("peak_code", peak))
    figures.append(("least_s11_code", least_s11))
    figures.append(("beta_phase_deg", phase_deg))
    figures.append(("beta_phase_code", phase_code))
    figures.append(("beta_step_min", step))
    figures.append(("beta_step_code", step_code))
    figures.append(("rezin_peak_ohm", zin[peak].real))
    figures.append(("rezin_least_ohm", zin[least_s11].real))
    for code in CODES:
        figures.append((f"s21_code_{code}_db", s21_db[code]))
    for code in CODES:
        figures.append((f"s11_code_{code}_db", s11_db[code]))
    for code in CODES:
        figures.append((f"beta_code_{code}", beta_rf[code].real))
    for code in CODES:
        figures.append((f"beta_arg_code_{code}_deg", fold_phase_deg(beta_rf[code])))
    return figures


def command_noise(args):
    figures = []
    folder = _folder(args.dir)
    nf_db = []
    share_pct = []
    s21_db = []

    for code in CODES:
        noise = read_wrdata(os.path.join(folder, f"noise_{code}.txt"))
        row = noise.row_at(F_RF_HZ)
        try:
            nf_db.append(float(noise_figure_db(noise.real("sv_in")[row])))
            if args.tune:
                parts = read_noise_parts(os.path.join(folder, f"parts_{code}.txt"))
                out_tune = sum(instance_noise(parts, prefix) for prefix in args.tune)
            else:
                out_tune = noise.real("out_tune")[row]
            share_pct.append(100 * float(noise_share(out_tune, noise.real("out_total")[row])))
        except MeasurementError as error:
            raise MeasurementError(f"{noise.path}: {error}") from None

        gain = read_wrdata(os.path.join(folder, f"gain_{code}.txt"))
        try:
            s21_db.append(float(db20(value_at_rf(gain, "s21"))))
        except MeasurementError as error:
            raise MeasurementError(f"{gain.path}: {error}") from None

    _progress(f"noise: {len(CODES)} codes read from {folder}")
    nf_db = np.array(nf_db)
    share_pct = np.array(share_pct)
    s21_db = np.array(s21_db)

    figures.append(("nf_db", worst_near_peak(s21_db, nf_db, "greatest")[0]))
    figures.append(("nf_peak_db", nf_db[peak_code(s21_db)]))
    for code in CODES:
        figures.append((f"nf_code_{code}_db", nf_db[code]))
    figures.append(("tune_share_pct_max", share_pct.max()))
    for code in CODES:
        figures.append((f"tune_share_pct_code_{code}", share_pct[code]))
    return figures


def command_kick(args):
    figures = []
    folder = _folder(args.dir)
    codes = list(args.codes)
    ratios = []

    for code in codes:
        record = read_wrdata(os.path.join(folder, f"kick_{code}.txt"))
        try:
            ratios.append(ring_ratio(record.real("time"), record.real("v_rfout"), args.t0))
        except MeasurementError as error:
            raise MeasurementError(f"{record.path}: {error}") from None

    _progress(f"kick: {len(codes)} codes read from {folder}")
    worst = int(np.argmax(ratios))
    figures.append(("ring_ratio", ratios[worst]))
    figures.append(("ring_code", codes[worst]))
    for code, ratio in zip(codes, ratios):
        figures.append((f"ring_ratio_code_{code}", ratio))
    return figures


def command_tone(args):
    figures = []
    record = read_wrdata(os.path.expandvars(args.file))
    try:
        amplitude = tone_amplitude(record.real("time"), record.real(args.column),
                                   args.freq, args.start, args.stop)
    except MeasurementError as error:
        raise MeasurementError(f"{record.path}: {error}") from None
    figures.append(("amplitude", amplitude))
    return figures


def command_gainloss(args):
    figures = []
    table = read_wrdata(os.path.expandvars(args.file))
    if table.rows != 1:
        raise MeasurementError(f"{table.path}: {table.rows} rows, exactly one was expected")
    s21_db = db20([table.complex(f"s21_{code}")[0] for code in CODES])

    try:
        figures.append(("gain_loss_db", gain_loss(s21_db, args.chosen)))
    except MeasurementError as error:
        raise MeasurementError(f"{table.path}: {error}") from None
    figures.append(("ac_peak_code", peak_code(s21_db)))

    # Report the least-S11 code only when every code has S11
    present = [table.has(f"s11_{code}") for code in CODES]
    if all(present):
        s11_db = db20([table.complex(f"s11_{code}")[0] for code in CODES])
        figures.append(("least_s11_code", least_code(s11_db)))
    elif any(present):
        raise MeasurementError(f"{table.path}: S11 is given for only some codes")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="rfmeas.py", description="Figures of the listune RF benches from ngspice wrdata files.",
        epilog=LAYOUTS, formatter_class=argparse.RawDescriptionHelpFormatter)
    commands = parser.add_subparsers(dest="command", required=True)

    sparam = commands.add_parser("sparam", help="S21, S11, stability and beta over the codes")
    sparam.add_argument("dir", nargs="?")
    sparam.set_defaults(run=command_sparam)

    stability = commands.add_parser("stability", help="least K and greatest |Delta| of S-parameter sweeps")
    stability.add_argument("file", nargs="+")
    stability.set_defaults(run=command_stability)

    noise = commands.add_parser("noise", help="noise figure and tuning-path share over the codes")
    noise.add_argument("dir", nargs="?")
    noise.add_argument("--tune", action="append", metavar="PREFIX",
                       help="instance path of a tuning-path block; its devices are summed from "
                            "DIR/parts_K.txt, a 'print all' of the noise1 plot, in place of out_tune")
    noise.set_defaults(run=command_noise)

    kick = commands.add_parser("kick", help="ring ratio after a gate kick over the codes")
    kick.add_argument("dir", nargs="?")
    kick.add_argument("--t0", type=float, required=True, help="kick time in seconds")
    kick.add_argument("--codes", type=int, nargs="+", default=list(CODES), metavar="K",
                      help="codes whose records are read (default 0 to 15)")
    kick.set_defaults(run=command_kick)

    tone = commands.add_parser("tone", help="amplitude of one tone in a transient record")
    tone.add_argument("file")
    tone.add_argument("--freq", type=float, required=True, help="Hz")
    tone.add_argument("--start", type=float, required=True, help="seconds")
    tone.add_argument("--stop", type=float, required=True, help="seconds")
    tone.add_argument("--column", required=True)
    tone.set_defaults(run=command_tone)

    gainloss = commands.add_parser("gainloss", help="gain at the chosen code below the best code")
    gainloss.add_argument("file")
    gainloss.add_argument("--chosen", type=int, required=True)
    gainloss.set_defaults(run=command_gainloss)

    args = parser.parse_args(argv)
    try:
        figures = args.run(args)
    except MeasurementError as error:
        print(f"rfmeas: error: {error}", file=sys.stderr)
        return 1

    # Print only after every figure is known, so a failed run leaves none behind
    for name, value in figures:
        print(format_figure(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
