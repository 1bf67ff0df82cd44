"""Two-tone arithmetic tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))

import twotone  # noqa: E402
from rfmeas import MeasurementError  # noqa: E402


# Source and load power
def test_emf_of_minus_30_dbm_is_20_mv():
    assert twotone.emf_peak(-30.0) == pytest.approx(0.02, rel=1e-9)
    assert twotone.emf_peak(-24.0) == pytest.approx(0.02 * 10 ** 0.3, rel=1e-9)


def test_load_power_of_known_sine():
    assert twotone.load_dbm(1.0) == pytest.approx(10.0, abs=1e-9)
    assert twotone.load_dbm(0.5) == pytest.approx(10.0 - 6.0206, abs=1e-4)


def test_load_power_refuses_no_tone():
    with pytest.raises(MeasurementError):
        twotone.load_dbm(0.0)


# Intercept and slope
def test_intercept_of_a_cubic():
    # A memoryless y = x - x^3 / 3 has its input intercept where x^2 = 4: 2 V peak at 50 ohm
    gain, cubic = 1.0, 1.0 / 3.0
    amplitude = 0.01
    fundamental = gain * amplitude
    product = 0.75 * cubic * amplitude ** 3
    level = twotone.load_dbm(amplitude)
    intercept = twotone.intercept_dbm(level, twotone.load_dbm(fundamental), twotone.load_dbm(product))
    expected = twotone.load_dbm(np.sqrt(4.0 / 3.0 * gain / cubic))
    assert intercept == pytest.approx(expected, abs=0.01)


def test_intercept_rises_with_a_weaker_product():
    strong = twotone.intercept_dbm(-30.0, -15.0, -75.0)
    weak = twotone.intercept_dbm(-30.0, -15.0, -81.0)
    assert strong == pytest.approx(0.0)
    assert weak == pytest.approx(3.0)


def test_slope_in_both_orders():
    assert twotone.slope_db_per_db((-30.0, -25.0), (-80.0, -65.0)) == pytest.approx(3.0)
    assert twotone.slope_db_per_db((-25.0, -30.0), (-65.0, -80.0)) == pytest.approx(3.0)
    assert twotone.slope_db_per_db((-30.0, -25.0), (-65.0, -80.0)) == pytest.approx(-3.0)


def test_slope_refuses_equal_levels():
    with pytest.raises(MeasurementError):
        twotone.slope_db_per_db((-30.0, -30.0), (-80.0, -65.0))


# Compression point
def test_compression_point_interpolates():
    levels = [-30.0, -20.0, -10.0, -5.0]
    gains = [14.0, 13.9, 13.5, 12.5]
    assert twotone.compression_point(levels, gains) == pytest.approx(-7.5)


def test_compression_point_in_any_order():
    levels = [-5.0, -30.0, -10.0, -20.0]
    gains = [12.5, 14.0, 13.5, 13.9]
    assert twotone.compression_point(levels, gains) == pytest.approx(-7.5)


def test_compression_point_absent():
    assert twotone.compression_point([-30.0, -20.0], [14.0, 13.8]) is None


def test_compression_refuses_unpaired_lists():
    with pytest.raises(MeasurementError):
        twotone.compression_point([-30.0, -20.0, -10.0], [14.0, 13.8])


# Cascode saturation voltage
def test_vdss_read_per_code(tmp_path):
    (tmp_path / "vdss_7.txt").write_text("@n.xdut.xcore.xm2.nsg13_lv_nmos[vdss] = 1.7967e-01\n")
    assert twotone.read_vdss(tmp_path, 7) == pytest.approx(0.17967)


def test_vdss_refuses_a_failed_or_missing_operating_point(tmp_path):
    (tmp_path / "vdss_15.txt").write_text("@n.xdut.xcore.xm2.nsg13_lv_nmos[vdss] = nan\n")
    (tmp_path / "vdss_0.txt").write_text("garbled\n")
    for code in (15, 0, 7):
        with pytest.raises(MeasurementError):
            twotone.read_vdss(tmp_path, code)
