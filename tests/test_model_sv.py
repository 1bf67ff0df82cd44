"""Real-number model against a nodal solution of the same circuit"""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))

import model  # noqa: E402
import modelfit  # noqa: E402

PARAMETERS = {
    "gm": 0.05, "gm_delay": 4e-12, "g_gs": 2e-3, "c_gs": 300e-15, "g_shunt": 4e-3, "c_shunt": 850e-15, "alpha": 0.95,
    "c_drain": 780e-15, "beta_0": 0.2, "beta_7": 0.02, "beta_8": -0.01, "beta_15": -0.18, "v_ip3_gate": 0.25,
}


@pytest.fixture(autouse=True)
def needs_iverilog():
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed, so this test cannot run")


def sweep(folder, corner="tt", plusargs=()):
    image = folder / f"sweep_{corner}.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-I", str(ROOT / "model"), f'-DCORNER="{corner}"', "-o",
                    str(image), str(ROOT / "model" / "listune_model.sv"),
                    str(ROOT / "model" / "listune_model_sweep.sv")], check=True)
    return subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True)


def beta_of(code, parameters):
    if code < 8:
        return parameters["beta_7"] + (parameters["beta_0"] - parameters["beta_7"]) * (7 - code) / 7
    return parameters["beta_8"] + (parameters["beta_15"] - parameters["beta_8"]) * (code - 8) / 7


def nodal(code, parameters, passives, detune=0.0):
    """S21, S11 and IIP3 from a nodal solution with the primary current forced to beta * i2"""
    w = modelfit.OMEGA
    scale = 1 / (1 + detune) ** 2
    c_block, c_gs, c_shunt = passives["C_BLOCK"] * scale, parameters["c_gs"] * scale, parameters["c_shunt"] * scale
    coupling = passives["K_COUPLING"] * math.sqrt(passives["L_PRIMARY"] * passives["L_SECONDARY"])
    z2 = modelfit.coil_impedance(passives["L_SECONDARY"], passives["Q_COIL"])
    z1 = modelfit.coil_impedance(passives["L_PRIMARY"], passives["Q_COIL"])
    zls = modelfit.coil_impedance(passives["L_DEGENERATION"], passives["Q_COIL"])
    zload = modelfit.coil_impedance(passives["L_LOAD"], passives["Q_COIL"])
    gm = parameters["gm"] * np.exp(-1j * w * parameters["gm_delay"])
    beta = beta_of(code, parameters)
    cw, cpad, ctap, r = passives["C_WINDING"], passives["C_PAD"], passives["C_TAP"], passives["R_PORT"]

    # Unknowns: rfin, gate_in, gate, source, drain, rfout, primary hot end, secondary current
    a = np.zeros((8, 8), complex)
    b = np.zeros(8, complex)
    rfin, gi, g, s, d, o, p, i2 = range(8)
    a[0, [rfin, gi, i2, p]] = [1, -1, -(z2 + 1j * w * coupling * beta), 0]
    a[1, [p, i2]] = [1, -(z1 * beta + 1j * w * coupling)]
    a[2, [rfin, p, i2]] = [1 / r + 1j * w * (cpad + cw), -1j * w * cw, 1]
    b[2] = 1 / r
    a[3, [gi, g, i2]] = [1j * w * (cw + c_block), -1j * w * c_block, -1]
    y_gs = parameters["g_gs"] + 1j * w * c_gs
    a[4, [g, gi, s]] = [1j * w * (c_block + c_shunt) + y_gs + parameters["g_shunt"], -1j * w * c_block, -y_gs]
    a[5, [g, s]] = [-(y_gs + gm), y_gs + gm + 1 / zls]
    a[6, [g, s, d, o]] = [parameters["alpha"] * gm, -parameters["alpha"] * gm,
                          1 / zload + 1j * w * (parameters["c_drain"] + ctap), -1j * w * ctap]
    a[7, [d, o]] = [-1j * w * ctap, 1j * w * ctap + 1 / r]
    x = np.linalg.solve(a, b)
    v_gs = abs(x[g] - x[s])
    iip3 = modelfit.emf_dbm(parameters["v_ip3_gate"] / v_gs)
    return 20 * math.log10(abs(2 * x[o])), 20 * math.log10(abs(2 * x[rfin] - 1)), iip3


@pytest.mark.parametrize("detune", [0.0, 0.05])
def test_model_equals_nodal_solution(tmp_path, detune):
    passives = modelfit.read_passives(ROOT / "model" / "listune_passives.svh")
    plusargs = [f"+listune_{name}={value:.9g}" for name, value in PARAMETERS.items()] + [f"+detune={detune}"]
    result = sweep(tmp_path, plusargs=plusargs)
    assert result.returncode == 0, result.stdout + result.stderr
    rows = modelfit.read_sweep(result.stdout)
    for code in range(16):
        expected = nodal(code, PARAMETERS, passives, detune)
        assert rows[code] == pytest.approx(expected, abs=1e-3), f"code {code}"


def test_tuning_moves_the_match():
    passives = modelfit.read_passives(ROOT / "model" / "listune_passives.svh")
    matches = [nodal(code, PARAMETERS, passives)[1] for code in (0, 15)]
    assert abs(matches[0] - matches[1]) > 0.3


def test_committed_corners_run(tmp_path):
    for corner in model.CORNERS:
        result = sweep(tmp_path, corner)
        assert result.returncode == 0, result.stdout + result.stderr
        rows = modelfit.read_sweep(result.stdout)
        assert all(10.0 < rows[code][0] < 20.0 for code in range(16))


def test_unknown_corner_fails(tmp_path):
    result = sweep(tmp_path, "nokit")
    assert result.returncode != 0
    assert "no parameter set" in result.stdout + result.stderr
