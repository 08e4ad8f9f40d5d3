"""Block deck runner tests."""
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tools" / "run_deck.sh"
DECKS = ROOT / "tests" / "cases" / "decks"


def run(arguments, environment=None):
    return subprocess.run(["bash", str(SCRIPT), *arguments], capture_output=True, text=True,
                          env=environment or dict(os.environ))


def test_deck_with_every_check_met_passes(tmp_path):
    done = run([str(DECKS / "checks_met.sp"), "tt", str(tmp_path / "run")])
    assert done.returncode == 0, done.stdout + done.stderr
    assert "met all 2 check(s)" in done.stdout


def test_deck_without_includes_gets_the_header_and_cells(tmp_path):
    done = run([str(DECKS / "signoff_style.sp"), "tt", str(tmp_path / "run")])
    assert done.returncode == 0, done.stdout + done.stderr
    lines = (tmp_path / "run" / "deck.sp").read_text().splitlines()
    assert lines[:3] == ["Deck written for signoff", ".include header.spice", ".include cells.spice"]


@pytest.mark.parametrize("deck", ["check_missed.sp", "no_checks.sp", "check_garbled.sp"])
def test_deck_not_judged_or_missed_fails(tmp_path, deck):
    done = run([str(DECKS / deck), "tt", str(tmp_path / "run")])
    assert done.returncode == 1, done.stdout + done.stderr


def test_unknown_deck_lists_the_decks(tmp_path):
    done = run(["nodeck", "tt", str(tmp_path / "run")])
    assert done.returncode == 2
    assert "divider" in done.stderr and "ring" in done.stderr
    assert not (tmp_path / "run").exists()


def test_missing_deck_name_lists_the_decks():
    done = run([])
    assert done.returncode == 2
    assert "block decks are" in done.stderr


def test_missing_pdk_root_stops_before_writing(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    done = run([str(DECKS / "checks_met.sp"), "tt", str(tmp_path / "run")], environment)
    assert done.returncode == 2
    assert "PDK_ROOT" in done.stderr
    assert not (tmp_path / "run").exists()
