"""Calibration bench figure tests"""

import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

from rfmeas import MeasurementError  # noqa: E402

spec = importlib.util.spec_from_file_location("calibrate", ROOT / "benches" / "calibrate.py")
calibrate = importlib.util.module_from_spec(spec)
spec.loader.exec_module(calibrate)

F_RF = 2.44e9
VDD = 1.2


def tone(amplitude, stop=60e-9, step=5e-12):
    time = np.arange(0, stop, step)
    return time, 0.6 + amplitude * np.sin(2 * np.pi * F_RF * time + 0.3)


# Gain from the tone

def test_gain_of_known_tone():
    # 0.1 V at rfout from a 0.02 V EMF is 10 times half the EMF
    time, values = tone(0.1)
    assert calibrate.tone_gain_db(time, values, 20e-9, 40e-9) == pytest.approx(20.0, abs=0.01)


def test_gain_doubles_with_amplitude():
    time, small = tone(0.05)
    _, large = tone(0.1)
    low = calibrate.tone_gain_db(time, small, 20e-9, 40e-9)
    high = calibrate.tone_gain_db(time, large, 20e-9, 40e-9)
    assert low == pytest.approx(20 * math.log10(5), abs=0.01)
    assert high - low == pytest.approx(6.02, abs=0.01)


def test_gain_without_tone_and_bad_records():
    time, values = tone(0.1)
    assert calibrate.tone_gain_db(time, np.full_like(time, 0.6), 20e-9, 40e-9) < -100
    with pytest.raises(MeasurementError):
        calibrate.tone_gain_db(time, values, 20e-9, 22e-9)
    with pytest.raises(MeasurementError):
        calibrate.tone_gain_db(time, values, 50e-9, 70e-9)
    values[5000] = np.nan
    with pytest.raises(MeasurementError):
        calibrate.tone_gain_db(time, values, 20e-9, 40e-9)


# Code from the bits

@pytest.mark.parametrize("code", [0, 1, 2, 5, 8, 10, 15])
def test_code_from_levels(code):
    levels = [VDD * ((code >> bit) & 1) for bit in range(4)]
    assert calibrate.code_from_levels(levels, VDD) == code


def test_code_bit_order():
    # b0 alone is 1 and b1 alone is 2, so a swapped pair shows
    assert calibrate.code_from_levels([1.2, 0, 0, 0], VDD) == 1
    assert calibrate.code_from_levels([0, 1.2, 0, 0], VDD) == 2
    assert calibrate.code_from_levels([0, 0, 0, 1.2], VDD) == 8
    assert calibrate.code_from_levels([1.2, 1.2, 0, 0.02], VDD) == 3


def test_code_rejects_bad_levels():
    with pytest.raises(MeasurementError, match="b2"):
        calibrate.code_from_levels([0, 1.2, 0.6, 0], VDD)
    with pytest.raises(MeasurementError):
        calibrate.code_from_levels([0, 1.2, 0], VDD)
    with pytest.raises(MeasurementError):
        calibrate.code_from_levels([0, 1.2, float("nan"), 0], VDD)


def test_code_at_reads_before_the_time():
    time = np.array([0, 1e-9, 2e-9, 3e-9])
    b0 = np.array([0, 0, 1.2, 1.2])
    low = np.zeros(4)
    assert calibrate.code_at(time, [b0, low, low, low], 1.5e-9, VDD) == 0
    assert calibrate.code_at(time, [b0, low, low, low], 2e-9, VDD) == 1
    with pytest.raises(MeasurementError):
        calibrate.code_at(time, [b0, low, low, low], -1e-9, VDD)


# Done time from reset

def test_search_times_from_release():
    time = np.arange(0, 1000) * 1e-9
    rst_n = np.where(time >= 200.5e-9, VDD, 0.0)
    done = np.where(time >= 870.5e-9, VDD, 0.0)
    # A done pulse while reset is held must not count
    done[(time >= 50e-9) & (time < 60e-9)] = VDD
    release, finish = calibrate.search_times(time, rst_n, done, VDD)
    assert release == pytest.approx(200.5e-9, abs=1e-12)
    assert finish == pytest.approx(870.5e-9, abs=1e-12)
    assert (finish - release) * 1e9 == pytest.approx(670.0, abs=1e-3)


def test_search_times_fail_without_done():
    time = np.arange(0, 1000) * 1e-9
    rst_n = np.where(time >= 200.5e-9, VDD, 0.0)
    with pytest.raises(MeasurementError, match="no rising crossing"):
        calibrate.search_times(time, rst_n, np.zeros_like(time), VDD)
    with pytest.raises(MeasurementError):
        calibrate.search_times(time, np.zeros_like(time), rst_n, VDD)


# Supply power

def test_power_from_supply_current():
    # ngspice reports the 5 mA drawn from a 1.2 V source as -5 mA
    time = np.linspace(0, 100e-9, 101)
    voltage = np.full_like(time, 1.2)
    current = np.full_like(time, -5e-3)
    assert calibrate.supply_power_w(time, voltage, current, 0, 100e-9) == pytest.approx(6e-3, rel=1e-9)
    current[time >= 50e-9] = -6e-3
    assert calibrate.supply_power_w(time, voltage, current, 60e-9, 100e-9) == pytest.approx(7.2e-3, rel=1e-9)


def test_power_rejects_wrong_sign():
    time = np.linspace(0, 100e-9, 101)
    with pytest.raises(MeasurementError, match="not delivered"):
        calibrate.supply_power_w(time, np.full_like(time, 1.2), np.full_like(time, 5e-3), 0, 100e-9)


# Band centre

def resonance(f0, points=201):
    frequency = np.linspace(2.0e9, 3.0e9, points)
    detune = frequency / f0 - f0 / frequency
    return frequency, (0.1 + 1j * detune) / (1 + 1j * detune)


@pytest.mark.parametrize("f0", [2.38e9, 2.44e9, 2.515e9])
def test_least_s11_frequency(f0):
    frequency, s11 = resonance(f0)
    assert calibrate.least_s11_frequency(frequency, s11) == pytest.approx(f0, abs=2.5e6)


def test_least_s11_frequency_both_orders_of_dips():
    frequency = np.linspace(2.0e9, 3.0e9, 201)
    s11 = np.full(201, 0.5 + 0j)
    s11[40] = 0.1
    s11[120] = 0.2
    assert calibrate.least_s11_frequency(frequency, s11) == pytest.approx(2.2e9)
    s11[40], s11[120] = 0.2, 0.1
    assert calibrate.least_s11_frequency(frequency, s11) == pytest.approx(2.6e9)


def test_least_s11_rejects_bad_sweeps():
    frequency, s11 = resonance(2.44e9)
    with pytest.raises(MeasurementError):
        calibrate.least_s11_frequency(frequency[::-1], s11)
    with pytest.raises(MeasurementError):
        calibrate.least_s11_frequency(frequency[:-1], s11)
    s11[10] = np.nan
    with pytest.raises(MeasurementError):
        calibrate.least_s11_frequency(frequency, s11)


def test_band_centre_pct():
    assert calibrate.band_centre_pct(2.44e9) == 0
    assert calibrate.band_centre_pct(2.5e9) == pytest.approx(2.459016, rel=1e-6)
    assert calibrate.band_centre_pct(2.38e9) == pytest.approx(2.459016, rel=1e-6)
    assert calibrate.band_centre_pct(2.684e9) == pytest.approx(10.0, rel=1e-9)


def test_gate_cap_delta_from_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_GATE_CAP_DELTA", raising=False)
    monkeypatch.delenv("SIGNOFF_gate_cap_delta", raising=False)
    assert calibrate.gate_cap_delta() == "0"
    monkeypatch.setenv("SIGNOFF_GATE_CAP_DELTA", "-60f")
    assert calibrate.gate_cap_delta() == "-60f"
    monkeypatch.setenv("SIGNOFF_GATE_CAP_DELTA", "12 %")
    with pytest.raises(MeasurementError):
        calibrate.gate_cap_delta()


def test_reset_release_from_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_RESET_RELEASE_NS", raising=False)
    monkeypatch.delenv("SIGNOFF_reset_release_ns", raising=False)
    assert calibrate.reset_release_s() == pytest.approx(600e-9)
    monkeypatch.setenv("SIGNOFF_RESET_RELEASE_NS", "120")
    assert calibrate.reset_release_s() == pytest.approx(120e-9)
    for garbled in ("120ns", "", "5", "2000"):
        monkeypatch.setenv("SIGNOFF_RESET_RELEASE_NS", garbled)
        with pytest.raises(MeasurementError):
            calibrate.reset_release_s()
