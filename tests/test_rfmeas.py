"""RF measurement tests"""

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
TOOL = ROOT / "tools" / "rfmeas.py"
CASES = ROOT / "tests" / "cases" / "rfmeas"
sys.path.insert(0, str(ROOT / "tools"))

import rfmeas  # noqa: E402
from rfmeas import MeasurementError  # noqa: E402

KT0_50 = 4 * 1.380649e-23 * 290 * 50
F_RF = 2.44e9

GAIN_DB = [12.0, 13.9, 14.62, 14.75, 14.9, 15.0, 15.1, 14.95,
           14.8, 14.7, 14.64, 14.3, 13.8, 13.0, 12.5, 12.0]
S11_DB = [-6, -7, -12.5, -14, -16, -18, -19, -21,
          -23, -24, -11.8, -9, -8, -7, -6, -5]
NF_DB = [3.3, 3.1, 2.95, 2.8, 2.7, 2.6, 2.55, 2.6,
         2.65, 2.75, 3.05, 3.6, 3.4, 3.5, 3.6, 3.7]
SHARE_PCT = [38, 30, 22, 15, 9, 4, 1, 0.2, 0.3, 1.5, 5, 10, 16, 24, 31, 40]
BETA_DEV_DEG = [2, -1, 3, -4.5, 1, 0.5, 30, -40, 50, 20, 1, -2, 3, 4, -3, 2.5]


def write_wrdata(path, scale_name, scale, vectors):
    """Write a file in the layout of ngspice wrdata with wr_singlescale and wr_vecnames."""
    names = [scale_name]
    columns = [np.asarray(scale, dtype=float)]
    for name, values in vectors:
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            columns += [values.real, values.imag]
        else:
            names.append(name)
            columns.append(values.astype(float))
    lines = [" " + "  ".join(f"{name:<15}" for name in names)]
    for row in zip(*columns):
        lines.append(" " + "  ".join(f"{value:<15.9e}" for value in row))
    Path(path).write_text("\n".join(lines) + "\n")


def run_tool(*args, env=None):
    result = subprocess.run([sys.executable, str(TOOL), *map(str, args)],
                            capture_output=True, text=True, env=env, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result, figures


def uneven_time(start, stop, least, most, seed):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(least, most, int((stop - start) / least) + 2)
    time = start + np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


# Reader

def test_reader_reads_complex_pairs_from_ngspice():
    data = rfmeas.read_wrdata(CASES / "atten_sp.txt")
    assert data.rows == 5
    assert data.names[0] == "frequency"
    assert data.scale[0] == pytest.approx(0.1e9)
    assert data.scale[-1] == pytest.approx(20e9)
    assert data.is_complex("S_2_1")
    assert np.allclose(data.complex("S_2_1"), 0.5)
    assert np.allclose(data.complex("s_1_2"), 0.5)


def test_reader_reads_real_vectors_from_ngspice():
    data = rfmeas.read_wrdata(CASES / "noise_3db.txt")
    assert not data.is_complex("sv_in")
    assert data.real("sv_in")[0] == pytest.approx(KT0_50, rel=1e-4)
    assert data.real("out_tune")[0] == pytest.approx(0.5 * data.real("out_total")[0], rel=1e-6)


def test_reader_checks_vector_kind():
    data = rfmeas.read_wrdata(CASES / "atten_sp.txt")
    with pytest.raises(MeasurementError, match="complex"):
        data.real("S_1_1")
    noise = rfmeas.read_wrdata(CASES / "noise_3db.txt")
    with pytest.raises(MeasurementError, match="real"):
        noise.complex("sv_in")


def test_fixtures_are_what_ngspice_writes(tmp_path):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not installed, so the fixtures cannot be checked")
    shutil.copy(CASES / "wrdata_fixtures.cir", tmp_path)
    result = subprocess.run([ngspice, "-b", "wrdata_fixtures.cir"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    for name in ("atten_sp.txt", "atten_sp244.txt", "noise_3db.txt", "ring.txt", "tone.txt"):
        fresh = rfmeas.read_wrdata(tmp_path / name)
        kept = rfmeas.read_wrdata(CASES / name)
        assert fresh.names == kept.names, name
        assert np.allclose(fresh._table, kept._table, rtol=1e-6, atol=1e-15), name


GOOD = " time            v_rfout         v_rfout\n 0.0  1.0  2.0\n 1.0e-9  1.5  2.5\n"

GARBLED = {
    "short_row": (" time  a  b\n 0.0  1.0  2.0\n 1.0e-9  1.5\n", "short"),
    "long_row": (" time  a\n 0.0  1.0  2.0\n", "long"),
    "nan": (" time  a\n 0.0  1.0\n 1.0e-9  nan\n", "nan"),
    "minus_nan": (" time  a\n 0.0  -nan\n", "nan"),
    "inf": (" time  a\n 0.0  inf\n", "inf"),
    "word": (" time  a\n 0.0  abc\n", "not a number"),
    "trailing_letter": (" time  a\n 0.0  1.0e-3x\n", "not a number"),
    "underscore": (" time  a\n 0.0  1_0\n", "not a number"),
    "no_header": (" 0.0  1.0\n 1.0e-9  2.0\n", "header"),
    "no_rows": (" time  a\n", "no data"),
    "empty": ("", "empty"),
    "name_twice_apart": (" frequency  a  frequency  b\n 1  2  3  4\n", "twice"),
    "name_three_times": (" time  a  a  a\n 0  1  2  3\n", "repeats"),
}


def test_reader_accepts_good_file(tmp_path):
    path = tmp_path / "good.txt"
    path.write_text(GOOD)
    data = rfmeas.read_wrdata(path)
    assert np.allclose(data.complex("v_rfout"), [1 + 2j, 1.5 + 2.5j])
    assert np.allclose(data.real("time"), [0, 1e-9])


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_reader_rejects_garbled_file(tmp_path, case):
    text, message = GARBLED[case]
    path = tmp_path / f"{case}.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=message) as error:
        rfmeas.read_wrdata(path)
    assert str(path) in str(error.value)


def test_reader_rejects_missing_file_and_column(tmp_path):
    path = tmp_path / "absent.txt"
    with pytest.raises(MeasurementError, match="absent.txt: file not found"):
        rfmeas.read_wrdata(path)
    path.write_text(GOOD)
    with pytest.raises(MeasurementError, match="absent.txt: no column 'v_out'"):
        rfmeas.read_wrdata(path).complex("v_out")


def test_reader_rejects_missing_row_at_frequency():
    data = rfmeas.read_wrdata(CASES / "atten_sp.txt")
    with pytest.raises(MeasurementError, match="no row at 2.44e"):
        data.row_at(F_RF)
    assert rfmeas.read_wrdata(CASES / "atten_sp244.txt").row_at(F_RF) == 0


def test_row_at_takes_only_the_exact_frequency(tmp_path):
    # A row 3 ppm away must never stand in for 2.44 GHz
    near = F_RF * (1 - 3e-6)
    path = tmp_path / "near.txt"
    write_wrdata(path, "frequency", [near, F_RF, F_RF * (1 + 3e-6)], [("s21", [1.0, 2.0, 3.0])])
    data = rfmeas.read_wrdata(path)
    assert data.row_at(F_RF) == 1
    assert data.real("s21")[data.row_at(F_RF)] == 2.0
    write_wrdata(path, "frequency", [near, F_RF * (1 + 3e-6)], [("s21", [1.0, 3.0])])
    with pytest.raises(MeasurementError, match="no row at"):
        rfmeas.read_wrdata(path).row_at(F_RF)


# Two-port figures

def test_rollett_matched_attenuator():
    data = rfmeas.read_wrdata(CASES / "atten_sp.txt")
    k, delta = rfmeas.rollett(*(data.complex(name) for name in ("S_1_1", "S_2_1", "S_1_2", "S_2_2")))
    assert np.allclose(k, 2.125, rtol=1e-9)
    assert np.allclose(delta, 0.25, rtol=1e-9)


def test_rollett_unilateral_amplifier():
    k, delta = rfmeas.rollett(0.3, 5.0, 0.0, 0.4j)
    assert math.isinf(k) and k > 0
    assert delta == pytest.approx(0.12)


def test_rollett_unstable_two_port():
    k, delta = rfmeas.rollett(0.8, 2.0, 0.2, 0.8)
    assert k == pytest.approx(-0.278, rel=1e-9)
    assert delta == pytest.approx(0.24, rel=1e-9)
    assert k < 1


def test_rollett_delta_sign():
    # A sum instead of the difference in Delta would give K = 0.8375 and |Delta| = 0.05
    k, delta = rfmeas.rollett(0.5j, 3.0, 0.1, 0.5j)
    assert k == pytest.approx(1.3375, rel=1e-9)
    assert delta == pytest.approx(0.55, rel=1e-9)


def test_rollett_rejects_undefined_point():
    with pytest.raises(MeasurementError):
        rfmeas.rollett(1.0, 0.0, 0.0, 0.0)


def test_input_impedance():
    zin = rfmeas.input_impedance(np.array([0, 1 / 3, -1 / 3, 0.5j]))
    assert np.allclose(zin, [50, 100, 25, 30 + 40j], rtol=1e-12)
    with pytest.raises(MeasurementError):
        rfmeas.input_impedance(1.0)


def test_fold_phase():
    beta = np.array([0.2 * np.exp(1j * np.radians(3)), -0.2 * np.exp(1j * np.radians(4)),
                     0.1 * np.exp(1j * np.radians(-179)), -0.1j])
    assert np.allclose(np.abs(rfmeas.fold_phase_deg(beta)), [3, 4, 1, 90])
    assert rfmeas.fold_phase_deg(beta[0]) > 0 > rfmeas.fold_phase_deg(-np.conj(beta[0]))


# Noise

def test_beta_phase_leaves_out_small_codes():
    # Code 1 has the largest phase but abs(beta) of 0.04, so code 2 is the worst
    beta = np.array([0.2 * np.exp(1j * np.radians(1.5)), 0.04 * np.exp(1j * np.radians(60)),
                     -0.1 * np.exp(-1j * np.radians(3)), -0.2 * np.exp(1j * np.radians(2))])
    assert rfmeas.beta_phase(beta) == (pytest.approx(3.0, abs=1e-9), 2)
    assert rfmeas.beta_phase(beta[::-1]) == (pytest.approx(3.0, abs=1e-9), 1)
    assert rfmeas.beta_phase(beta, floor=0.01)[1] == 1


def test_beta_phase_rejects_bad_input():
    with pytest.raises(MeasurementError, match="no code"):
        rfmeas.beta_phase(np.array([0.01, -0.02j]))
    with pytest.raises(MeasurementError):
        rfmeas.beta_phase(np.array([0.2, np.nan]))
    with pytest.raises(MeasurementError):
        rfmeas.beta_phase(np.array([]))


def test_least_beta_step():
    beta = np.array([0.2, 0.15, 0.12, 0.13, -0.1]) + 0.01j
    assert rfmeas.least_beta_step(beta) == (pytest.approx(-0.01, abs=1e-12), 2)
    assert rfmeas.least_beta_step(-beta[::-1]) == (pytest.approx(-0.01, abs=1e-12), 1)
    assert rfmeas.least_beta_step(np.array([0.2, 0.1, -0.1])) == (pytest.approx(0.1), 0)
    with pytest.raises(MeasurementError):
        rfmeas.least_beta_step(np.array([0.2]))


def test_noise_figure_known_cases():
    assert rfmeas.noise_figure_db(KT0_50) == pytest.approx(10 * math.log10(2), abs=1e-9)
    assert rfmeas.noise_figure_db(0.0) == pytest.approx(0.0, abs=1e-12)
    assert rfmeas.noise_figure_db(3 * KT0_50) == pytest.approx(6.0206, abs=1e-4)
    assert rfmeas.noise_factor(KT0_50) == pytest.approx(2.0, rel=1e-12)


def test_noise_figure_from_ngspice():
    data = rfmeas.read_wrdata(CASES / "noise_3db.txt")
    assert rfmeas.noise_figure_db(data.real("sv_in")[0]) == pytest.approx(3.0103, abs=1e-3)


def test_noise_figure_rejects_bad_density():
    with pytest.raises(MeasurementError):
        rfmeas.noise_figure_db(-1e-19)
    with pytest.raises(MeasurementError):
        rfmeas.noise_figure_db(float("nan"))


def test_noise_share():
    assert rfmeas.noise_share(0.25e-17, 1e-17) == pytest.approx(0.25)
    data = rfmeas.read_wrdata(CASES / "noise_3db.txt")
    assert rfmeas.noise_share(data.real("out_tune"), data.real("out_total"))[0] == pytest.approx(0.5, rel=1e-6)
    with pytest.raises(MeasurementError):
        rfmeas.noise_share(2e-17, 1e-17)
    with pytest.raises(MeasurementError):
        rfmeas.noise_share(-1e-18, 1e-17)
    with pytest.raises(MeasurementError):
        rfmeas.noise_share(0.0, 0.0)


# Code selection

def test_codes_near_peak():
    gain = [10, 14.8, 15, 14.4, 14.6, 14.5]
    assert list(rfmeas.codes_near_peak(gain)) == [1, 2, 4, 5]


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_near_peak_both_orders(reverse):
    gain = np.array([10, 14.8, 15, 14.4, 14.6])
    s11 = np.array([-5, -12, -15, -4, -9])
    nf = np.array([5.0, 2.9, 2.7, 4.0, 3.1])
    expected = {"s21": (14.6, 4), "s11": (-9, 4), "nf": (3.1, 4), "peak": 2, "least_s11": 2}
    if reverse:
        gain, s11, nf = gain[::-1], s11[::-1], nf[::-1]
        expected = {key: (value[0], 4 - value[1]) if isinstance(value, tuple) else 4 - value
                    for key, value in expected.items()}
    assert rfmeas.worst_near_peak(gain, gain, "least") == pytest.approx(expected["s21"])
    assert rfmeas.worst_near_peak(gain, s11, "greatest") == pytest.approx(expected["s11"])
    assert rfmeas.worst_near_peak(gain, nf, "greatest") == pytest.approx(expected["nf"])
    assert rfmeas.peak_code(gain) == expected["peak"]
    assert rfmeas.least_code(s11) == expected["least_s11"]


def test_worst_near_peak_rejects_bad_input():
    with pytest.raises(MeasurementError):
        rfmeas.worst_near_peak([1, 2], [1, 2, 3], "least")
    with pytest.raises(MeasurementError):
        rfmeas.worst_near_peak([1, float("nan")], [1, 2], "least")


def test_gain_loss():
    gain = [12.0, 15.0, 14.2]
    assert rfmeas.gain_loss(gain, 2) == pytest.approx(0.8)
    assert rfmeas.gain_loss(gain, 1) == 0
    assert rfmeas.gain_loss(gain, 0) == pytest.approx(3.0)
    with pytest.raises(MeasurementError):
        rfmeas.gain_loss(gain, 3)


# Ring ratio

def decaying_sine(tau, t0=2e-9, base=0.6, freq=1e9, seed=1):
    time = uneven_time(0, t0 + 32e-9, 5e-12, 20e-12, seed)
    after = np.clip(time - t0, 0, None)
    values = base + 0.05 * np.exp(-after / tau) * np.sin(2 * np.pi * freq * after)
    return time, values


@pytest.mark.parametrize("tau", [10e-9, 5e-9])
def test_ring_ratio_decaying_sine(tau):
    # The late peak is 50 half periods after the first one, so the ratio is exp(-25 ns / tau)
    time, values = decaying_sine(tau)
    assert rfmeas.ring_ratio(time, values, 2e-9) == pytest.approx(math.exp(-25e-9 / tau), rel=0.01)


def test_ring_ratio_from_ngspice():
    data = rfmeas.read_wrdata(CASES / "ring.txt")
    ratio = rfmeas.ring_ratio(data.real("time"), data.real("v_rfout"), 2e-9)
    alpha = 1 / (2 * 400 * 10e-12)
    omega = math.sqrt(1 / (253.3e-9 * 10e-12) - alpha ** 2)
    time = np.arange(0, 34e-9, 1e-13)
    response = np.abs(np.exp(-alpha * time) * (np.cos(omega * time) - alpha / omega * np.sin(omega * time)))
    expected = response[time >= 25e-9].max() / response[time <= 5e-9].max()
    assert ratio == pytest.approx(expected, rel=0.01)


def test_ring_ratio_windows():
    # A slow first peak at 4 ns, a spike at 7 ns outside the early window, a
    # bump at 20 ns ahead of the late window, and a late peak at 27 ns
    time = np.arange(0, 34e-9, 10e-12)
    after = time - 2e-9
    values = (0.5 + 0.1 * np.clip(1 - np.abs(after - 4e-9) / 1e-9, 0, None)
              + 0.3 * np.clip(1 - np.abs(after - 7e-9) / 0.5e-9, 0, None)
              + 0.05 * np.clip(1 - np.abs(after - 20e-9) / 0.5e-9, 0, None)
              + 0.01 * np.clip(1 - np.abs(after - 27e-9) / 0.5e-9, 0, None))
    assert rfmeas.ring_ratio(time, values, 2e-9) == pytest.approx(0.1, rel=1e-6)


def test_ring_ratio_rejects_bad_records():
    time, values = decaying_sine(10e-9)
    with pytest.raises(MeasurementError, match="before t0 \\+ 30 ns"):
        rfmeas.ring_ratio(time[time < 31e-9], values[time < 31e-9], 2e-9)
    with pytest.raises(MeasurementError, match="no point before"):
        rfmeas.ring_ratio(time[time >= 2e-9], values[time >= 2e-9], 2e-9)
    with pytest.raises(MeasurementError, match="no response"):
        rfmeas.ring_ratio(time, np.full_like(time, 0.6), 2e-9)
    with pytest.raises(MeasurementError, match="backwards"):
        rfmeas.ring_ratio(time[::-1], values, 2e-9)


# Tone amplitude

def two_tones(seed=2):
    time = uneven_time(0, 26e-9, 2e-12, 8e-12, seed)
    values = (0.3 + 0.2 * np.cos(2 * np.pi * 2.44e9 * time + 0.4)
              + 0.05 * np.sin(2 * np.pi * 2.40e9 * time))
    return time, values


def test_tone_two_tones_and_offset():
    time, values = two_tones()
    main = rfmeas.tone_phasor(time, values, 2.44e9, 0, 25e-9)
    assert abs(main) == pytest.approx(0.2, rel=2e-3)
    assert np.angle(main) == pytest.approx(0.4, abs=2e-3)
    second = rfmeas.tone_phasor(time, values, 2.40e9, 0, 25e-9)
    assert abs(second) == pytest.approx(0.05, rel=5e-3)
    assert np.angle(second) == pytest.approx(-np.pi / 2, abs=5e-3)
    assert rfmeas.tone_amplitude(time, values, 2.48e9, 0, 25e-9) < 1e-4


def test_tone_rejects_offset_alone():
    time, _ = two_tones()
    assert rfmeas.tone_amplitude(time, np.full_like(time, 0.3), 2.44e9, 1e-9, 21e-9) < 1e-9


def test_tone_from_ngspice():
    data = rfmeas.read_wrdata(CASES / "tone.txt")
    amplitude = rfmeas.tone_amplitude(data.real("time"), data.real("v_tone"), 2.44e9, 3e-9, 8e-9)
    expected = 0.2 / math.hypot(1, 2 * math.pi * 2.44e9 * 50 * 1e-12)
    assert amplitude == pytest.approx(expected, rel=0.01)


def test_tone_rejects_short_or_outside_window():
    time, values = two_tones()
    with pytest.raises(MeasurementError, match="9 periods"):
        rfmeas.tone_amplitude(time, values, 2.44e9, 0, 9.5 / 2.44e9)
    with pytest.raises(MeasurementError, match="not inside"):
        rfmeas.tone_amplitude(time, values, 2.44e9, 5e-9, 30e-9)
    single = 0.3 + 0.2 * np.cos(2 * np.pi * 2.44e9 * time)
    assert rfmeas.tone_amplitude(time, single, 2.44e9, 0, 10 / 2.44e9) == pytest.approx(0.2, rel=2e-3)


# Command line

def sparam_folder(folder, order):
    frequency = [0.1e9, F_RF, 20e9]
    for position, code in enumerate(order):
        s11 = [0j, 0j, 0j]
        s22 = [0j, 0j, 0j]
        s12 = [0.5, 0.5, 0.5]
        s21 = [0.5, 0.5, 0.5]
        if code == 5:
            s11[2], s22[2], s12[2], s21[2] = 0.5j, 0.5j, 0.1, 3.0
        if code == 12:
            s11[0], s22[0], s12[0], s21[0] = 0.6j, 0.6j, 0.1, 3.0
        write_wrdata(folder / f"sp_{position}.txt", "frequency", frequency,
                     [("S_1_1", np.array(s11, complex)), ("S_2_1", np.array(s21, complex)),
                      ("S_1_2", np.array(s12, complex)), ("S_2_2", np.array(s22, complex))])

        s11_phase = {6: 0.0, 9: np.pi}.get(code, 1.0 + 0.1 * code)
        s11_rf = 10 ** (S11_DB[code] / 20) * np.exp(1j * s11_phase)
        s21_rf = -1j * 10 ** (GAIN_DB[code] / 20)
        write_wrdata(folder / f"sp244_{position}.txt", "frequency", [F_RF],
                     [("S_1_1", np.array([s11_rf])), ("S_2_1", np.array([s21_rf])),
                      ("S_1_2", np.array([0.01 + 0j])), ("S_2_2", np.array([0.2 + 0j]))])

        beta = 0.2 * (1 - 2 * code / 15) * np.exp(1j * np.radians(BETA_DEV_DEG[code]))
        write_wrdata(folder / f"beta_{position}.txt", "frequency", [F_RF], [("beta", np.array([beta]))])


@pytest.mark.parametrize("reverse", [False, True])
def test_cli_sparam(tmp_path, reverse):
    order = list(range(16))[::-1] if reverse else list(range(16))
    sparam_folder(tmp_path, order)
    result, figures = run_tool("sparam", tmp_path)
    assert result.returncode == 0, result.stderr
    position = order.index
    assert figures["s21_cal_db"] == pytest.approx(14.62, abs=1e-6)
    assert figures["s11_cal_db"] == pytest.approx(-11.8, abs=1e-6)
    assert figures["k_min"] == pytest.approx(0.7156 / 0.6, rel=1e-6)
    assert figures["delta_max"] == pytest.approx(0.66, rel=1e-6)
    assert figures["peak_code"] == position(6)
    assert figures["least_s11_code"] == position(9)
    assert figures["beta_phase_deg"] == pytest.approx(4.5, abs=1e-4)
    assert figures["beta_phase_code"] == position(3)
    beta_real = [0.2 * (1 - 2 * code / 15) * math.cos(math.radians(BETA_DEV_DEG[code])) for code in order]
    steps = np.array(beta_real[:-1]) - np.array(beta_real[1:])
    assert figures["beta_step_min"] == pytest.approx(steps.min(), rel=1e-6)
    assert figures["beta_step_code"] == int(np.argmin(steps))
    for code in range(16):
        assert figures[f"beta_code_{position(code)}"] == pytest.approx(beta_real[position(code)], rel=1e-6)
        assert figures[f"beta_arg_code_{position(code)}_deg"] == pytest.approx(BETA_DEV_DEG[code], abs=1e-4)
    peak_s11 = 10 ** (-19 / 20)
    least_s11 = 10 ** (-24 / 20)
    assert figures["rezin_peak_ohm"] == pytest.approx(50 * (1 + peak_s11) / (1 - peak_s11), rel=1e-6)
    assert figures["rezin_least_ohm"] == pytest.approx(50 * (1 - least_s11) / (1 + least_s11), rel=1e-6)
    for code in range(16):
        assert figures[f"s21_code_{position(code)}_db"] == pytest.approx(GAIN_DB[code], abs=1e-6)


def test_cli_sparam_from_ngspice_and_signoff_dir(tmp_path):
    sparam_folder(tmp_path, range(16))
    for code in range(16):
        shutil.copy(CASES / "atten_sp.txt", tmp_path / f"sp_{code}.txt")
        shutil.copy(CASES / "atten_sp244.txt", tmp_path / f"sp244_{code}.txt")
    result, figures = run_tool("sparam", env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    assert figures["k_min"] == pytest.approx(2.125, rel=1e-6)
    assert figures["delta_max"] == pytest.approx(0.25, rel=1e-6)
    assert figures["s21_cal_db"] == pytest.approx(-6.0206, abs=1e-4)
    assert figures["rezin_peak_ohm"] == pytest.approx(50, rel=1e-6)


@pytest.mark.parametrize("damage", ["missing_sweep", "narrow_sweep", "missing_beta", "garbled_point",
                                    "no_tuning"])
def test_cli_sparam_fails_loudly(tmp_path, damage):
    sparam_folder(tmp_path, range(16))
    if damage == "missing_sweep":
        (tmp_path / "sp_7.txt").unlink()
        culprit = "sp_7.txt"
    elif damage == "narrow_sweep":
        write_wrdata(tmp_path / "sp_3.txt", "frequency", [0.1e9, 10e9],
                     [(name, np.array([0.5 + 0j, 0.5 + 0j])) for name in ("S_1_1", "S_2_1", "S_1_2", "S_2_2")])
        culprit = "sp_3.txt"
    elif damage == "missing_beta":
        (tmp_path / "beta_15.txt").unlink()
        culprit = "beta_15.txt"
    elif damage == "garbled_point":
        path = tmp_path / "sp244_4.txt"
        path.write_text(path.read_text().replace("e-", "e-x", 1))
        culprit = "sp244_4.txt"
    else:
        for code in range(16):
            write_wrdata(tmp_path / f"beta_{code}.txt", "frequency", [F_RF], [("beta", np.array([0.01 + 0j]))])
        culprit = str(tmp_path)
    result, figures = run_tool("sparam", tmp_path)
    assert result.returncode != 0
    assert culprit in result.stderr
    assert not figures


def test_cli_sparam_fails_on_undefined_k(tmp_path):
    # S11 = 1 with no transmission leaves K at 0/0 at 20 GHz of code 6
    sparam_folder(tmp_path, range(16))
    zero = np.zeros(3, complex)
    write_wrdata(tmp_path / "sp_6.txt", "frequency", [0.1e9, F_RF, 20e9],
                 [("S_1_1", np.array([0, 0, 1], complex)), ("S_2_1", np.array([0.5, 0.5, 0], complex)),
                  ("S_1_2", np.array([0.5, 0.5, 0], complex)), ("S_2_2", zero)])
    result, figures = run_tool("sparam", tmp_path)
    assert result.returncode != 0
    assert "sp_6.txt" in result.stderr and "undefined" in result.stderr
    assert not figures


def noise_folder(folder, order):
    for position, code in enumerate(order):
        total = 2e-17 * (1 + code / 10)
        sv_in = (10 ** (NF_DB[code] / 10) - 1) * KT0_50
        write_wrdata(folder / f"noise_{position}.txt", "frequency", [F_RF],
                     [("sv_in", [sv_in]), ("out_total", [total]), ("out_tune", [SHARE_PCT[code] / 100 * total])])
        s21 = 10 ** (GAIN_DB[code] / 20) * np.exp(-2j)
        write_wrdata(folder / f"gain_{position}.txt", "frequency", [F_RF], [("s21", np.array([s21]))])


@pytest.mark.parametrize("reverse", [False, True])
def test_cli_noise(tmp_path, reverse):
    order = list(range(16))[::-1] if reverse else list(range(16))
    noise_folder(tmp_path, order)
    result, figures = run_tool("noise", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["nf_db"] == pytest.approx(3.05, abs=1e-6)
    assert figures["nf_peak_db"] == pytest.approx(2.55, abs=1e-6)
    assert figures["tune_share_pct_max"] == pytest.approx(40, rel=1e-6)
    for code in range(16):
        assert figures[f"nf_code_{order.index(code)}_db"] == pytest.approx(NF_DB[code], abs=1e-6)
        assert figures[f"tune_share_pct_code_{order.index(code)}"] == pytest.approx(SHARE_PCT[code], rel=1e-6)


def test_cli_noise_from_ngspice(tmp_path):
    noise_folder(tmp_path, range(16))
    for code in range(16):
        shutil.copy(CASES / "noise_3db.txt", tmp_path / f"noise_{code}.txt")
    result, figures = run_tool("noise", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["nf_db"] == pytest.approx(3.0103, abs=1e-3)
    assert figures["tune_share_pct_max"] == pytest.approx(50, rel=1e-5)


@pytest.mark.parametrize("damage", ["missing_gain", "missing_column", "share_above_total", "nan"])
def test_cli_noise_fails_loudly(tmp_path, damage):
    noise_folder(tmp_path, range(16))
    if damage == "missing_gain":
        (tmp_path / "gain_9.txt").unlink()
        culprit = "gain_9.txt"
    elif damage == "missing_column":
        write_wrdata(tmp_path / "noise_2.txt", "frequency", [F_RF], [("sv_in", [1e-19]), ("out_total", [1e-17])])
        culprit = "noise_2.txt"
    elif damage == "share_above_total":
        write_wrdata(tmp_path / "noise_5.txt", "frequency", [F_RF],
                     [("sv_in", [1e-19]), ("out_total", [1e-17]), ("out_tune", [2e-17])])
        culprit = "noise_5.txt"
    else:
        path = tmp_path / "noise_11.txt"
        lines = path.read_text().splitlines()
        fields = lines[1].split()
        fields[1] = "nan"
        path.write_text(lines[0] + "\n " + "  ".join(fields) + "\n")
        culprit = "noise_11.txt"
    result, figures = run_tool("noise", tmp_path)
    assert result.returncode != 0
    assert culprit in result.stderr
    assert not figures


TAU_NS = [3, 4, 5, 6, 4.5, 3.5, 5.5, 6.5, 7, 7.5, 8, 9, 8.5, 4, 3, 5]


@pytest.mark.parametrize("reverse", [False, True])
def test_cli_kick(tmp_path, reverse):
    order = list(range(16))[::-1] if reverse else list(range(16))
    for position, code in enumerate(order):
        time, values = decaying_sine(TAU_NS[code] * 1e-9, base=0.55, seed=code)
        write_wrdata(tmp_path / f"kick_{position}.txt", "time", time, [("v_rfout", values)])
    result, figures = run_tool("kick", tmp_path, "--t0", "2e-9")
    assert result.returncode == 0, result.stderr
    assert figures["ring_ratio"] == pytest.approx(math.exp(-25 / 9), rel=0.01)
    assert figures["ring_code"] == order.index(11)
    for code in range(16):
        assert figures[f"ring_ratio_code_{order.index(code)}"] == pytest.approx(math.exp(-25 / TAU_NS[code]), rel=0.01)


def test_cli_kick_fails_on_short_record(tmp_path):
    for code in range(16):
        time, values = decaying_sine(5e-9, seed=code)
        if code == 13:
            values = values[time < 30e-9]
            time = time[time < 30e-9]
        write_wrdata(tmp_path / f"kick_{code}.txt", "time", time, [("v_rfout", values)])
    result, figures = run_tool("kick", tmp_path, "--t0", "2e-9")
    assert result.returncode != 0
    assert "kick_13.txt" in result.stderr and "30 ns" in result.stderr
    assert not figures


@pytest.mark.parametrize("codes", [["0", "7", "8", "15"], ["15", "8", "7", "0"]])
def test_cli_kick_named_codes(tmp_path, codes):
    for code in (0, 7, 8, 15):
        time, values = decaying_sine(TAU_NS[code + 1 if code < 15 else code] * 1e-9, base=0.55, seed=code)
        write_wrdata(tmp_path / f"kick_{code}.txt", "time", time, [("v_rfout", values)])
    result, figures = run_tool("kick", tmp_path, "--t0", "2e-9", "--codes", *codes)
    assert result.returncode == 0, result.stderr
    assert figures["ring_code"] == 8
    assert figures["ring_ratio"] == pytest.approx(math.exp(-25 / TAU_NS[9]), rel=0.01)
    assert "ring_ratio_code_1" not in figures


def test_cli_kick_named_code_missing(tmp_path):
    for code in (0, 7, 8):
        time, values = decaying_sine(5e-9, seed=code)
        write_wrdata(tmp_path / f"kick_{code}.txt", "time", time, [("v_rfout", values)])
    result, figures = run_tool("kick", tmp_path, "--t0", "2e-9", "--codes", "0", "7", "8", "15")
    assert result.returncode != 0
    assert "kick_15.txt" in result.stderr
    assert not figures


def test_cli_tone(tmp_path):
    result, figures = run_tool("tone", CASES / "tone.txt", "--freq", "2.44e9", "--start", "3e-9",
                               "--stop", "8e-9", "--column", "v_tone")
    assert result.returncode == 0, result.stderr
    assert figures["amplitude"] == pytest.approx(0.2 / math.hypot(1, 2 * math.pi * 2.44e9 * 50e-12), rel=0.01)

    result, figures = run_tool("tone", CASES / "tone.txt", "--freq", "2.44e9", "--start", "3e-9",
                               "--stop", "6e-9", "--column", "v_tone")
    assert result.returncode != 0 and "tone.txt" in result.stderr and not figures
    result, figures = run_tool("tone", CASES / "tone.txt", "--freq", "2.44e9", "--start", "3e-9",
                               "--stop", "8e-9", "--column", "v_out")
    assert result.returncode != 0 and "no column 'v_out'" in result.stderr and not figures


def gainloss_file(path, with_s11=True, s11_codes=range(16)):
    vectors = [(f"s21_{code}", np.array([10 ** (GAIN_DB[code] / 20) * np.exp(0.3j * code)])) for code in range(16)]
    if with_s11:
        vectors += [(f"s11_{code}", np.array([10 ** (S11_DB[code] / 20) * np.exp(-0.2j * code)])) for code in s11_codes]
    write_wrdata(path, "yes", [1.0], vectors)


def test_cli_gainloss(tmp_path):
    path = tmp_path / "ac_codes.txt"
    gainloss_file(path)
    result, figures = run_tool("gainloss", path, "--chosen", "2")
    assert result.returncode == 0, result.stderr
    assert figures == pytest.approx({"gain_loss_db": 0.48, "ac_peak_code": 6, "least_s11_code": 9}, abs=1e-6)

    result, figures = run_tool("gainloss", path, "--chosen", "13")
    assert figures["gain_loss_db"] == pytest.approx(2.1, abs=1e-6)

    gainloss_file(path, with_s11=False)
    result, figures = run_tool("gainloss", path, "--chosen", "6")
    assert result.returncode == 0, result.stderr
    assert figures == pytest.approx({"gain_loss_db": 0.0, "ac_peak_code": 6}, abs=1e-9)


@pytest.mark.parametrize("damage", ["partial_s11", "missing_code", "two_rows", "chosen_out_of_range"])
def test_cli_gainloss_fails_loudly(tmp_path, damage):
    path = tmp_path / "ac_codes.txt"
    chosen = "3"
    if damage == "partial_s11":
        gainloss_file(path, s11_codes=range(8))
    elif damage == "missing_code":
        text = " yes  " + "  ".join(f"s21_{code}  s21_{code}" for code in range(15)) + "\n"
        path.write_text(text + " 1.0" + "  0.5  0.1" * 15 + "\n")
    elif damage == "two_rows":
        gainloss_file(path)
        lines = path.read_text().splitlines()
        path.write_text("\n".join(lines + [lines[1]]) + "\n")
    else:
        gainloss_file(path)
        chosen = "16"
    result, figures = run_tool("gainloss", path, "--chosen", chosen)
    assert result.returncode != 0
    assert "ac_codes.txt" in result.stderr


# Crossing, window mean and noise groups

def test_crossing_time_rising_and_falling():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9, 4e-9])
    values = np.array([0.0, 1.0, 1.2, 0.2, 0.0])
    assert rfmeas.crossing_time(time, values, 0.6) == pytest.approx(0.6e-9)
    assert rfmeas.crossing_time(time, values, 0.6, rising=False) == pytest.approx(2.6e-9)
    assert rfmeas.crossing_time(time, values, 0.1, rising=False, after=2.5e-9) == pytest.approx(3.5e-9)


def test_crossing_time_honours_after():
    time = np.arange(7) * 1e-9
    values = np.array([0.0, 1.0, 0.0, 0.0, 1.0, 1.0, 0.0])
    assert rfmeas.crossing_time(time, values, 0.5) == pytest.approx(0.5e-9)
    assert rfmeas.crossing_time(time, values, 0.5, after=2e-9) == pytest.approx(3.5e-9)
    assert rfmeas.crossing_time(time, values, 0.5, rising=False) == pytest.approx(1.5e-9)
    assert rfmeas.crossing_time(time, values, 0.5, rising=False, after=1.6e-9) == pytest.approx(5.5e-9)

    # A crossing before after, inside a step that ends after it, does not count
    with pytest.raises(MeasurementError, match="after"):
        rfmeas.crossing_time(time, values, 0.5, after=3.6e-9)


def test_crossing_time_rejects_missing_edge():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasurementError):
        rfmeas.crossing_time(time, np.zeros(11), 0.6)
    with pytest.raises(MeasurementError):
        rfmeas.crossing_time(time, np.linspace(0, 1, 11), 0.6, rising=False)
    with pytest.raises(MeasurementError):
        rfmeas.crossing_time(time, np.array([0.0] * 10 + [np.nan]), 0.6)


def test_window_mean_of_ramp_and_step():
    time = np.array([0.0, 1e-9, 3e-9, 4e-9])
    values = np.array([0.0, 2.0, 2.0, 0.0])
    assert rfmeas.window_mean(time, values, 0.0, 1e-9) == pytest.approx(1.0)
    assert rfmeas.window_mean(time, values, 1e-9, 3e-9) == pytest.approx(2.0)
    assert rfmeas.window_mean(time, values, 0.5e-9, 3e-9) == pytest.approx((0.5e-9 * 1.5 + 2e-9 * 2) / 2.5e-9)
    with pytest.raises(MeasurementError):
        rfmeas.window_mean(time, values, 0.0, 5e-9)
    with pytest.raises(MeasurementError):
        rfmeas.window_mean(time, values, 2e-9, 1e-9)


def test_instance_noise_takes_device_totals():
    parts = rfmeas.read_noise_parts(str(CASES / "noise_parts.txt"))
    assert rfmeas.instance_noise(parts, "xdut.xtune.") == pytest.approx(9e-18)
    assert rfmeas.instance_noise(parts, "xdut.xcore.") == pytest.approx(16e-18)
    assert rfmeas.instance_noise(parts, "xdut.") == pytest.approx(25e-18)
    with pytest.raises(MeasurementError):
        rfmeas.instance_noise(parts, "xdut.xdet.")


def test_read_noise_parts_rejects_bad_files(tmp_path):
    with pytest.raises(MeasurementError):
        rfmeas.read_noise_parts(str(tmp_path / "missing.txt"))
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("onoise_spectrum = 1e-9\nonoise_n.xdut.xm1.n = abc\n")
    with pytest.raises(MeasurementError):
        rfmeas.read_noise_parts(str(garbled))
    headless = tmp_path / "headless.txt"
    headless.write_text("onoise_n.xdut.xm1.n = 1e-9\n")
    with pytest.raises(MeasurementError):
        rfmeas.read_noise_parts(str(headless))


# Stability of single sweeps

def write_sweep(path, s11, s21):
    rows = ["frequency S_1_1 S_1_1 S_2_1 S_2_1 S_1_2 S_1_2 S_2_2 S_2_2"]
    for frequency in (0.1e9, 5e9, 20e9):
        rows.append(f"{frequency:.8e} {s11:.8e} 0 {s21:.8e} 0 {s21:.8e} 0 {s11:.8e} 0")
    path.write_text("\n".join(rows) + "\n")
    return path


def test_stability_of_an_attenuator():
    k, delta = rfmeas.sweep_stability(CASES / "atten_sp.txt")
    assert k == pytest.approx(2.125, rel=1e-6)
    assert delta == pytest.approx(0.25, rel=1e-6)


def test_stability_command_takes_the_worst_in_both_orders(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    matched = str(CASES / "atten_sp.txt")
    mismatched = str(write_sweep(tmp_path / "mismatched.txt", 0.5, 0.5))
    for files in ([matched, mismatched], [mismatched, matched]):
        assert rfmeas.main(["stability", *files]) == 0
        printed = capsys.readouterr().out
        assert "k_min = 1\n" in printed
        assert "delta_max = 0.25\n" in printed


def test_stability_command_reads_from_the_run_folder(tmp_path, capsys, monkeypatch):
    write_sweep(tmp_path / "core_sp.txt", 0.5, 0.5)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert rfmeas.main(["stability", "core_sp.txt"]) == 0
    assert "k_min = 1\n" in capsys.readouterr().out


def test_stability_command_fails_on_a_missing_or_short_sweep(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert rfmeas.main(["stability", str(tmp_path / "absent.txt")]) == 1
    short = tmp_path / "short.txt"
    short.write_text("frequency S_1_1 S_1_1 S_2_1 S_2_1 S_1_2 S_1_2 S_2_2 S_2_2\n"
                     "1e8 0 0 0.5 0 0.5 0 0 0\n1e10 0 0 0.5 0 0.5 0 0 0\n")
    assert rfmeas.main(["stability", str(short)]) == 1


def test_print_figures_prints_each_figure(capsys):
    rfmeas.print_figures([("gain_db", 13.25), ("chosen_code", 14)])
    assert capsys.readouterr().out == "gain_db = 13.25\nchosen_code = 14\n"


def test_print_figures_refuses_a_value_that_is_not_finite_before_printing_any(capsys):
    with pytest.raises(rfmeas.MeasurementError, match="loss_db"):
        rfmeas.print_figures([("gain_db", 13.25), ("loss_db", float("nan"))])
    with pytest.raises(rfmeas.MeasurementError, match="gain_db"):
        rfmeas.print_figures([("gain_db", float("-inf"))])
    assert capsys.readouterr().out == ""
