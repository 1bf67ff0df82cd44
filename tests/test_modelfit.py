"""Model fit and two-tone arithmetic tests"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))

import modelfit  # noqa: E402
import rfmeas  # noqa: E402
from rfmeas import MeasurementError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"
TONES = (2.40e9, 2.48e9)
WINDOW = (12.5e-9, 25e-9)


def polynomial_output(amplitude, linear, cubic, tones=TONES, step=1e-12):
    time = np.arange(0.0, 25e-9 + step / 2, step)
    drive = amplitude * (np.cos(2 * np.pi * tones[0] * time) + np.cos(2 * np.pi * tones[1] * time + 0.7))
    return time, linear * drive + cubic * drive ** 3


# Intercept of a known cubic
@pytest.mark.parametrize("cubic", [-2.0, 2.0])
def test_intercept_of_a_cubic(cubic):
    linear, amplitude = 4.0, 0.01
    time, output = polynomial_output(amplitude, linear, cubic)
    levels = modelfit.tone_levels(time, output, TONES, WINDOW)
    intercept = modelfit.intercept_dbm(modelfit.load_dbm(amplitude), levels)
    expected = modelfit.load_dbm(math.sqrt(4.0 / 3.0 * linear / abs(cubic)))
    assert intercept == pytest.approx(expected, abs=0.02)
    assert levels["fundamental"][0] == pytest.approx(modelfit.load_dbm(linear * amplitude), abs=0.01)


def test_tones_in_either_order():
    time, output = polynomial_output(0.01, 4.0, -2.0)
    forward = modelfit.tone_levels(time, output, TONES, WINDOW)
    reverse = modelfit.tone_levels(time, output, TONES[::-1], WINDOW)
    assert forward == reverse


def test_worse_product_sets_the_intercept_either_side():
    time = np.arange(0.0, 25.0005e-9, 1e-12)
    fundamental = 0.1 * (np.cos(2 * np.pi * 2.40e9 * time) + np.cos(2 * np.pi * 2.48e9 * time))
    strong, weak = 1e-4, 2.5e-5
    lower_first = fundamental + strong * np.cos(2 * np.pi * 2.32e9 * time) + weak * np.cos(2 * np.pi * 2.56e9 * time)
    upper_first = fundamental + weak * np.cos(2 * np.pi * 2.32e9 * time) + strong * np.cos(2 * np.pi * 2.56e9 * time)
    expected = -30.0 + 0.5 * (modelfit.load_dbm(0.1) - modelfit.load_dbm(strong))
    for output in (lower_first, upper_first):
        for tones in (TONES, TONES[::-1]):
            levels = modelfit.tone_levels(time, output, tones, WINDOW)
            assert modelfit.intercept_dbm(-30.0, levels) == pytest.approx(expected, abs=0.01)
    levels = modelfit.tone_levels(time, lower_first, TONES[::-1], WINDOW)
    assert levels["product"][0] > levels["product"][1] + 11.0


def test_equal_tones_refused():
    time, output = polynomial_output(0.01, 4.0, -2.0)
    with pytest.raises(MeasurementError):
        modelfit.tone_levels(time, output, (2.4e9, 2.4e9), WINDOW)


# IM3 slope
def test_slope_of_a_cubic_is_three():
    runs = []
    for level in (-30.0, -25.0):
        amplitude = 2 * math.sqrt(2 * 50 * 1e-3 * 10 ** (level / 10)) / 2
        time, output = polynomial_output(amplitude, 4.0, -2.0)
        runs.append(modelfit.tone_levels(time, output, TONES, WINDOW))
    slopes = modelfit.im3_slopes((-30.0, -25.0), runs)
    assert slopes == pytest.approx((3.0, 3.0), abs=0.01)
    assert modelfit.slope_error(slopes) < 0.01


def test_slope_in_both_level_orders():
    low = {"fundamental": (-15.0, -15.0), "product": (-80.0, -81.0)}
    high = {"fundamental": (-10.0, -10.0), "product": (-65.0, -64.0)}
    assert modelfit.im3_slopes((-30.0, -25.0), [low, high]) == pytest.approx((3.0, 3.4))
    assert modelfit.im3_slopes((-25.0, -30.0), [high, low]) == pytest.approx((3.0, 3.4))


@pytest.mark.parametrize("slopes, error", [((3.0, 2.4), 0.6), ((3.6, 3.0), 0.6), ((2.0, 2.0), 1.0),
                                           ((-3.0, 3.0), 6.0), ((3.2, 2.9), 0.2), ((2.9, 3.2), 0.2)])
def test_slope_error(slopes, error):
    assert modelfit.slope_error(slopes) == pytest.approx(error)


@pytest.mark.parametrize("slopes", [(float("nan"), 3.0), (3.0, float("inf")), ()])
def test_slope_error_refuses_garbage(slopes):
    with pytest.raises(MeasurementError):
        modelfit.slope_error(slopes)


def test_slope_refuses_equal_levels():
    run = {"fundamental": (-15.0, -15.0), "product": (-80.0, -81.0)}
    with pytest.raises(MeasurementError):
        modelfit.im3_slopes((-30.0, -30.0), [run, run])


# Gate intercept and source power
def test_gate_intercept():
    assert modelfit.emf_peak(-30.0) == pytest.approx(0.02, rel=1e-9)
    assert modelfit.gate_intercept(-30.0, 0.5 - 0.5j) == pytest.approx(0.02 * math.sqrt(0.5), rel=1e-9)
    assert modelfit.emf_dbm(modelfit.emf_peak(3.0)) == pytest.approx(3.0)
    with pytest.raises(MeasurementError):
        modelfit.gate_intercept(-30.0, 0.0)


# Drain fit
def test_drain_fit_recovers_alpha_and_capacitance():
    passives = modelfit.read_passives(ROOT / "model" / "listune_passives.svh")
    omega = modelfit.OMEGA
    tap_admittance = 1 / (50 + 1 / (1j * omega * passives["C_TAP"]))
    drain_admittance = (1 / modelfit.coil_impedance(passives["L_LOAD"], passives["Q_COIL"]) + tap_admittance
                        + 1j * omega * 650e-15)
    transimpedance = -0.9 * 50 * tap_admittance / drain_admittance
    alpha, c_drain = modelfit.drain_fit(transimpedance, passives)
    assert alpha == pytest.approx(0.9, rel=1e-9)
    assert c_drain == pytest.approx(650e-15, rel=1e-9)
    with pytest.raises(MeasurementError):
        modelfit.drain_fit(-transimpedance, passives)


def test_fit_refuses_a_missing_code():
    passives = modelfit.read_passives(ROOT / "model" / "listune_passives.svh")
    with pytest.raises(MeasurementError):
        modelfit.fit_parameters({0: {}, 7: {}, 8: {}, 15: {}}, {0: {}, 7: {}}, (0, 7, 8, 15), passives)


# Gate current split
def gate_run(v_gate, v_gs, shunt, gate_source):
    return {"v_gate": v_gate, "v_gs": v_gs, "block_current": shunt * v_gate + gate_source * v_gs}


def test_gate_split_recovers_both_admittances():
    shunt, gate_source = 4e-3 + 14e-3j, 1e-3 + 6e-3j
    runs = [gate_run(1.0 - 0.2j, 0.8 - 0.4j, shunt, gate_source), gate_run(0.9, 0.5 - 0.5j, shunt, gate_source)]
    for order in (runs, runs[::-1]):
        found = modelfit.gate_split(order)
        assert found[0] == pytest.approx(shunt, rel=1e-9)
        assert found[1] == pytest.approx(gate_source, rel=1e-9)


def test_gate_split_refuses_one_ratio():
    run = gate_run(1.0, 0.8 - 0.4j, 4e-3, 1e-3j)
    with pytest.raises(MeasurementError):
        modelfit.gate_split([run, dict(run)])
    with pytest.raises(MeasurementError):
        modelfit.gate_split([run])


# Inputs that must fail
def test_passives_refuse_a_missing_value(tmp_path):
    text = (ROOT / "model" / "listune_passives.svh").read_text().replace("localparam real C_TAP", "// C_TAP")
    (tmp_path / "passives.svh").write_text(text)
    with pytest.raises(MeasurementError):
        modelfit.read_passives(tmp_path / "passives.svh")
    with pytest.raises(MeasurementError):
        modelfit.read_passives(tmp_path / "absent.svh")


def test_small_signal_refuses_a_garbled_run():
    with pytest.raises(MeasurementError):
        modelfit.small_signal(rfmeas.read_wrdata(CASES / "ac_garbled.txt"), 25e-15)
    with pytest.raises(MeasurementError):
        modelfit.small_signal(rfmeas.read_wrdata(CASES / "ac_no_gate.txt"), 25e-15)


def test_tone_run_too_short_fails():
    time, output = polynomial_output(0.01, 4.0, -2.0)
    inside = time < 20e-9
    with pytest.raises(MeasurementError):
        modelfit.tone_levels(time[inside], output[inside], TONES, WINDOW)


# Model printout
def test_sweep_read_and_refused():
    text = (CASES / "sweep.txt").read_text()
    rows = modelfit.read_sweep(text)
    assert rows[15] == (13.182726, -11.455317, 2.604745)
    with pytest.raises(MeasurementError):
        modelfit.read_sweep(text.replace("code 9 gain_db", "code 9 gain"))
    with pytest.raises(MeasurementError):
        modelfit.read_sweep(text.replace("13.177532", "nan"))
    with pytest.raises(MeasurementError):
        modelfit.read_sweep(text + "code 3 gain_db 1 s11_db 1 iip3_dbm 1\n")


def test_gain_error_and_iip3_near_peak_in_both_orders():
    model_db = {0: 13.0, 1: 13.4, 2: 12.0}
    circuit_db = {0: 13.2, 1: 13.1, 2: 12.9}
    assert modelfit.gain_error_db(model_db, circuit_db) == pytest.approx(0.9)
    assert modelfit.gain_error_db(circuit_db, model_db) == pytest.approx(0.9)
    assert modelfit.iip3_near_peak(model_db, {0: 1.0, 1: 2.0, 2: -20.0}) == pytest.approx(1.0)
    assert modelfit.iip3_near_peak(model_db, {0: 2.0, 1: 1.0, 2: -20.0}) == pytest.approx(1.0)
    with pytest.raises(MeasurementError):
        modelfit.gain_error_db({0: 1.0}, {1: 1.0})
