"""Readings of the detector and offset benches on known waveforms"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"


FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


def run_deck(tmp_path, text):
    deck = tmp_path / "reading.sp"
    deck.write_text(text)
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path,
                            capture_output=True, text=True, timeout=600)
    figures = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
    return result.returncode, figures, result.stdout + result.stderr


# Holds: A steady at 0.5 V with 1 mV peak to peak of ripple before 40 ns,
# B settling 20 mV below it with a 2 ns time constant from 40 ns, held at
# 60 ns, then drooping by 0.3 mV over the next 590 ns.
TRACK = """detector reading on known holds
vsup vdd 0 1.2
rload vdd 0 2.4k
bva va 0 v = time < 40n ? 0.5 + 0.5m*sin(2*pi*2.44g*time) : 0.5
bvb vb 0 v = time < 40n ? 0.5 : (time < 60n ? 0.5 - {step}*(1 - exp(-(time - 40n)/{tau})) : 0.5 - {step}*(1 - exp(-20n/{tau})) - 0.3m*(time - 64.5n)/590n)
.param step=20m tau=2n
.control
set level = "0.6"
tran 5p {stop} 0 5p
source {benches}/{script}
.endc
.end
"""


def track_deck(step="20m", tau="2n", stop="70n", script="detector_track.ngs"):
    return (TRACK.replace("{step}*", step + "*").replace("{tau}", tau)
            .replace("{stop}", stop).replace("{benches}", str(BENCHES)).replace("{script}", script))


def test_track_known_holds(tmp_path):
    code, figures, log = run_deck(tmp_path, track_deck())
    assert code == 0, log
    assert figures["step_low_mv"] == pytest.approx(20.0, abs=0.05)
    assert figures["swing_low_mv"] == pytest.approx(100.0, abs=0.05)
    assert figures["ripple_mv"] == pytest.approx(1.0, abs=0.05)
    assert "droop_mv" not in figures

    # 1 % of 20 mV is reached 2 ns * ln(100) = 9.2 ns after B opens
    assert 8.8 < figures["settle_ns"] < 10.3
    assert "supply current while tracking: 500" in log


def test_track_slower_hold_settles_later(tmp_path):
    code, figures, log = run_deck(tmp_path, track_deck(tau="3n"))
    assert code == 0, log

    # 3 ns * ln(100 / 1.13), counting what is left of the step at 60 ns
    assert 13.0 < figures["settle_ns"] < 14.3


def test_track_step_sign(tmp_path):
    code, figures, log = run_deck(tmp_path, track_deck(step="-20m"))
    assert code == 0, log
    assert figures["step_low_mv"] == pytest.approx(-20.0, abs=0.05)


def test_track_short_run_fails(tmp_path):
    code, figures, log = run_deck(tmp_path, track_deck(stop="50n"))
    assert code != 0
    assert "error: hold A not read" in log
    assert "step_low_mv" not in figures


def test_droop_known_holds(tmp_path):
    code, figures, log = run_deck(tmp_path, track_deck(stop="660n", script="detector_droop.ngs"))
    assert code == 0, log
    assert figures["droop_mv"] == pytest.approx(0.3, abs=0.01)


def test_droop_of_a_negative_difference(tmp_path):
    code, figures, log = run_deck(tmp_path, track_deck(step="-20m", stop="660n", script="detector_droop.ngs"))
    assert code == 0, log
    assert figures["droop_mv"] == pytest.approx(0.3, abs=0.01)


def test_droop_short_run_fails(tmp_path):
    code, figures, log = run_deck(tmp_path, track_deck(stop="600n", script="detector_droop.ngs"))
    assert code != 0
    assert "not read at the end" in log
    assert "droop_mv" not in figures


# Holds 20 mV apart at 64.5 ns. B, the best hold, rises by 0.4 mV over the
# four toggles from 100 ns, and dec is low at the first decision and high
# at the second.
TOGGLE = """detector toggle reading on known holds
bva va 0 v = 0.5
bvb vb 0 v = time < 100n ? 0.48 : 0.4804
vdec dec 0 pwl(0 0 75n 0 75.1n 1.2)
.control
set level = "0.6"
set step_low = "{step_low}"
tran 20p {stop}
source {benches}/detector_toggle.ngs
.endc
.end
"""


def toggle_deck(step_low, stop="150n"):
    return (TOGGLE.replace("{step_low}", step_low).replace("{stop}", stop)
            .replace("{benches}", str(BENCHES)))


def test_toggle_known_holds(tmp_path):
    code, figures, log = run_deck(tmp_path, toggle_deck("25"))
    assert code == 0, log
    assert figures["step_high_mv"] == pytest.approx(20.0, abs=0.01)
    assert figures["swing_high_mv"] == pytest.approx(100.0, abs=0.01)
    assert figures["toggle_best_mv"] == pytest.approx(0.1, abs=0.005)
    assert figures["toggle_loss_mv"] == pytest.approx(0.1, abs=0.005)
    assert figures["held_high_v"] == pytest.approx(0.48, abs=1e-4)
    assert "swap 0 then 1: 0 1.2" in log
    assert figures["step_mv"] == pytest.approx(20.0, abs=0.01)


def test_toggle_takes_the_lower_step(tmp_path):
    code, figures, log = run_deck(tmp_path, toggle_deck("15"))
    assert code == 0, log
    assert figures["step_mv"] == pytest.approx(15.0, abs=0.01)


def test_toggle_short_run_fails(tmp_path):
    code, figures, log = run_deck(tmp_path, toggle_deck("25", stop="120n"))
    assert code != 0
    assert "not read after the toggles" in log
    assert "step_mv" not in figures


# A comparator with a known offset in each swap state, which may depend on
# the held level: dec is high when the difference routed to its inputs
# exceeds that state's offset. The search sets va, vb and swap with alter.
OFFSET = """offset search on an ideal comparator
.param vlow=0.15 vhigh=0.45 vdd=1.2
.csparam vlow={vlow}
.csparam vhigh={vhigh}
.csparam vnominal={vdd}
vsup vdd 0 1.2
vva va 0 pwl(0 0.15 5.5n 0.15 5.6n 0.15)
vvb vb 0 0.15
vsw swap 0 pulse(0 0 0 100p 100p 1u 2u)
bdec dec 0 v = (v(swap) > 0.6 ? (v(vb) - v(va) > {offset1}) : (v(va) - v(vb) > {offset0})) ? 1.2 : 0
.control
source {benches}/offset_search.ngs
.endc
.end
"""


def offset_deck(offset0, offset1):
    return (OFFSET.replace("{offset0}", offset0).replace("{offset1}", offset1)
            .replace("{benches}", str(BENCHES)))


def level(low, high):
    """An offset that is low at the 0.15 V level and high at the 0.45 V level"""
    return f"(v(vb) < 0.3 ? {low} : {high})"


def test_offset_known_value(tmp_path):
    code, figures, log = run_deck(tmp_path, offset_deck("1.2m", "1.2m"))
    assert code == 0, log
    assert figures["offset_mv"] == pytest.approx(1.2, abs=0.02)
    assert figures["error_mv"] == pytest.approx(1.2, abs=0.02)
    assert figures["bias_mv"] == pytest.approx(1.2, abs=0.02)
    assert figures["error_low_mv"] == pytest.approx(1.2, abs=0.02)
    assert figures["error_high_mv"] == pytest.approx(1.2, abs=0.02)


def test_offset_worst_of_both_swap_states(tmp_path):
    code, figures, log = run_deck(tmp_path, offset_deck("0.6m", "0.25m"))
    assert code == 0, log
    assert figures["offset_mv"] == pytest.approx(0.6, abs=0.02)

    code, figures, log = run_deck(tmp_path, offset_deck("0.25m", "-0.6m"))
    assert code == 0, log
    assert figures["offset_mv"] == pytest.approx(-0.6, abs=0.02)
    assert figures["bias_mv"] == pytest.approx(0.6, abs=0.02)


def test_offset_worst_of_both_levels(tmp_path):
    code, figures, log = run_deck(tmp_path, offset_deck(level("0.3m", "-0.9m"), "0.1m"))
    assert code == 0, log
    assert figures["error_low_mv"] == pytest.approx(0.3, abs=0.02)
    assert figures["error_high_mv"] == pytest.approx(-0.9, abs=0.02)
    assert figures["error_mv"] == pytest.approx(-0.9, abs=0.02)

    code, figures, log = run_deck(tmp_path, offset_deck(level("0.9m", "-0.3m"), "0.1m"))
    assert code == 0, log
    assert figures["error_low_mv"] == pytest.approx(0.9, abs=0.02)
    assert figures["error_high_mv"] == pytest.approx(-0.3, abs=0.02)
    assert figures["error_mv"] == pytest.approx(0.9, abs=0.02)


def test_offset_outside_the_narrow_bracket_is_searched_again(tmp_path):
    code, figures, log = run_deck(tmp_path, offset_deck("0.2m", "6m"))
    assert code == 0, log
    assert "searched again" in log
    assert figures["offset_mv"] == pytest.approx(6.0, abs=0.02)


def test_offset_out_of_range_fails(tmp_path):
    code, figures, log = run_deck(tmp_path, offset_deck("20m", "0"))
    assert code != 0
    assert "never decided 1" in log
    assert "offset_mv" not in figures
