"""Crossings table: reading a deck run."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("crossings", ROOT / "tools" / "crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)


def read(name):
    return (CASES / name).read_text()


def test_all_checks_met():
    assert crossings.outcome(read("crossings_met.txt"), 0) == {"operating_point": True, "flatness": True,
                                                               "ratio": True}


def test_missed_check_is_reported_by_name():
    result = crossings.outcome(read("crossings_missed.txt"), 1)
    assert result == {"operating_point": True, "reference": False, "settling": True}


def test_stopped_run_has_no_verdict():
    with pytest.raises(crossings.CrossingError, match="stopped.*Timestep too small"):
        crossings.outcome(read("crossings_stopped.txt"), 1)


@pytest.mark.parametrize("text", ["", "run_deck: pd at ss\nratio = 1\n", None])
def test_missing_output_is_refused(text):
    with pytest.raises(crossings.CrossingError):
        crossings.outcome(text, 0)


def test_garbled_check_is_refused():
    with pytest.raises(crossings.CrossingError, match="neither 0 nor 1"):
        crossings.outcome("check_ratio = 0.5\n", 1)


def test_exit_status_must_agree_with_the_checks():
    with pytest.raises(crossings.CrossingError, match="cannot be trusted"):
        crossings.outcome(read("crossings_missed.txt"), 0)
    with pytest.raises(crossings.CrossingError, match="exited with 1"):
        crossings.outcome(read("crossings_met.txt"), 1)


def test_table_marks_misses_and_unrun_cells():
    results = {("pd", "ss-cold"): ({"ratio": True, "flatness": True}, 12.0),
               ("bias", "ss-cold"): ({"reference": False, "settling": True}, 30.0),
               ("ring", "ss-cold"): ("the run stopped: ngspice stopped", 5.0)}
    text = crossings.table(results, "test")
    assert "| pd | `pd` | all 2 checks met (12 s) |" in text
    assert "**missed** reference (1 of 2 met) (30 s)" in text
    assert "**no verdict**: the run stopped" in text
    assert text.count("not run") == 4 * len(crossings.DECKS) - 3
