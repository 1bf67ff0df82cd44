"""Held-level drift bench figure tests"""

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))

from rfmeas import MeasurementError  # noqa: E402

spec = importlib.util.spec_from_file_location("drift", ROOT / "benches" / "drift.py")
drift = importlib.util.module_from_spec(spec)
spec.loader.exec_module(drift)

VDD = 1.2


# Straight-line trend

def test_trend_of_a_known_ramp():
    # 0.1 mV a code period over 16 values is 1.5 mV from first to last
    values = 0.4 + 1e-4 * np.arange(16)
    assert drift.fitted_drift(values) == pytest.approx(1.5e-3, rel=1e-9)


def test_trend_keeps_its_sign():
    values = 0.4 - 2e-5 * np.arange(16)
    assert drift.fitted_drift(values) == pytest.approx(-3e-4, rel=1e-9)


def test_trend_ignores_alternating_ripple():
    # Ripple of +-0.09 mV that alternates from value to value leaves a trend
    # of 15 * 0.09 mV * 8 / 340, about 0.03 mV
    values = 0.4 + 0.09e-3 * (-1.0) ** np.arange(16)
    assert drift.fitted_drift(values) == pytest.approx(-15 * 0.09e-3 * 8 / 340, rel=1e-6)

    # The span of the same values would read 0.18 mV
    assert np.ptp(values) == pytest.approx(0.18e-3)


def test_trend_refuses_short_or_garbled_records():
    with pytest.raises(MeasurementError):
        drift.fitted_drift([0.4, 0.41])
    with pytest.raises(MeasurementError):
        drift.fitted_drift([0.4, np.nan, 0.41, 0.42])


# Sample instants

def schedule(step=10e-12, stop=130e-9):
    """Both holds track to 5 ns, code 0 on A to 25 ns, code 1 on B from 45 to 65 ns"""
    time = np.arange(0, stop, step)
    sample_a = np.where(time < 25e-9, VDD, 0.0)
    sample_b = np.where((time < 5e-9) | ((time >= 45e-9) & (time < 65e-9)), VDD, 0.0)
    return time, sample_a, sample_b


def test_instants_in_order_without_the_start():
    time, sample_a, sample_b = schedule()
    instants = drift.sample_instants(time, sample_a, sample_b, VDD, after=1e-9)
    assert [name for _, name in instants] == ["a", "b"]
    assert instants[0][0] == pytest.approx(25e-9, abs=20e-12)
    assert instants[1][0] == pytest.approx(65e-9, abs=20e-12)


def test_instants_after_the_release_only():
    time, sample_a, sample_b = schedule()
    instants = drift.sample_instants(time, sample_a, sample_b, VDD, after=30e-9)
    assert [name for _, name in instants] == ["b"]


def test_held_values_read_the_opened_hold():
    time, sample_a, sample_b = schedule()
    hold_a = np.full_like(time, 0.40)
    hold_b = np.full_like(time, 0.43)
    instants = drift.sample_instants(time, sample_a, sample_b, VDD, after=1e-9)
    values = drift.held_values(time, hold_a, hold_b, instants)
    assert values == pytest.approx([0.40, 0.43])

    # The same holds the other way round
    values = drift.held_values(time, hold_b, hold_a, instants)
    assert values == pytest.approx([0.43, 0.40])


def test_held_value_past_the_record_fails():
    time, sample_a, sample_b = schedule(stop=67e-9)
    hold = np.full_like(time, 0.4)
    instants = drift.sample_instants(time, sample_a, sample_b, VDD, after=1e-9)
    with pytest.raises(MeasurementError):
        drift.held_values(time, hold, hold, instants)


# Fixed code in the calibrate logic

def test_fixed_code_cuts_the_code_outputs():
    logic = drift.calibrate.logic_text(VDD, 200e-9)
    fixed = drift.fixed_code_logic(logic, 9, VDD)
    assert "code0_spare" in fixed
    assert "vcode0 code0_l 0 1.2" in fixed
    assert "vcode1 code1_l 0 0" in fixed
    assert "vcode3 code3_l 0 1.2" in fixed


def test_fixed_code_refuses_unknown_logic():
    with pytest.raises(MeasurementError):
        drift.fixed_code_logic("* no logic here", 8, VDD)
