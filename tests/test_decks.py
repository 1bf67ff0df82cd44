"""Deck runner tests"""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import decks  # noqa: E402
from rfmeas import MeasurementError  # noqa: E402


@pytest.fixture(autouse=True)
def needs_ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed, so this test cannot run")

DIVIDER = """divider
v1 a 0 1
r1 a b 1k
r2 b 0 1k
.control
op
print v(b) > divider.txt
.endc
.end
"""


def test_deck_runs_and_keeps_its_log(tmp_path):
    log_path = decks.run_deck(str(tmp_path), "divider", DIVIDER, "test")
    assert (tmp_path / "divider.sp").read_text() == DIVIDER
    assert Path(log_path).exists()
    assert float((tmp_path / "divider.txt").read_text().split("=")[1]) == pytest.approx(0.5)


def test_failed_deck_raises(tmp_path):
    broken = DIVIDER.replace("r2 b 0 1k", "r2 b 0 1k\nq9 x y z nomodel")
    with pytest.raises(MeasurementError):
        decks.run_deck(str(tmp_path), "broken", broken, "test")


def test_decks_run_side_by_side(tmp_path):
    other = DIVIDER.replace("r2 b 0 1k", "r2 b 0 3k").replace("divider.txt", "other.txt")
    logs = decks.run_decks(str(tmp_path), [("divider", DIVIDER), ("other", other)], "test")
    assert [Path(path).name for path in logs] == ["divider.log", "other.log"]
    assert float((tmp_path / "divider.txt").read_text().split("=")[1]) == pytest.approx(0.5)
    assert float((tmp_path / "other.txt").read_text().split("=")[1]) == pytest.approx(0.75)


def test_one_failed_deck_among_several_raises_after_all_end(tmp_path):
    broken = DIVIDER.replace("r2 b 0 1k", "r2 b 0 1k\nq9 x y z nomodel")
    with pytest.raises(MeasurementError, match="broken.log"):
        decks.run_decks(str(tmp_path), [("broken", broken), ("divider", DIVIDER)], "test")
    assert float((tmp_path / "divider.txt").read_text().split("=")[1]) == pytest.approx(0.5)


def test_bench_main_exits_0_on_success():
    with pytest.raises(SystemExit) as leaving:
        decks.bench_main(lambda: 0, "test")
    assert leaving.value.code == 0


def test_bench_main_turns_a_measurement_error_into_exit_1(capsys):
    def failing():
        raise MeasurementError("no tone found")

    with pytest.raises(SystemExit) as leaving:
        decks.bench_main(failing, "test")
    assert leaving.value.code == 1
    assert "test: error: no tone found" in capsys.readouterr().err


def test_bench_main_lets_a_programming_error_through():
    def broken():
        raise ZeroDivisionError("division by zero")

    with pytest.raises(ZeroDivisionError):
        decks.bench_main(broken, "test")
