"""Crossings table: reading deck runs and earlier tables."""
import importlib.util
import sys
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


def test_crossings_leave_out_the_sign_off_corners():
    assert list(crossings.CROSSINGS) == ["ff-low-hot", "ss-fast-rc", "ff-slow-rc"]
    assert crossings.CROSSINGS["ff-low-hot"][:2] == ("ff", ["--vdd", "0.665", "--temp", "125"])
    assert crossings.CROSSINGS["ss-fast-rc"][0] == "ss" and crossings.CROSSINGS["ff-slow-rc"][0] == "ff"


def test_table_marks_misses_and_unrun_cells():
    results = {("pd", "ff-low-hot"): ({"ratio": True, "flatness": True}, 12.0),
               ("bias", "ff-low-hot"): ({"reference": False, "settling": True}, 30.0),
               ("ring", "ff-low-hot"): ("the run stopped: ngspice stopped", 5.0)}
    text = crossings.table(results, "test", commit="abc1234")
    assert "| pd | `pd` | abc1234 | all 2 checks met (12 s) |" in text
    assert "**missed** reference (1 of 2 met) (30 s)" in text
    assert "**no verdict**: the run stopped" in text
    assert text.count("not run") == 3 * len(crossings.DECKS) - 3
    assert "(test of pd, bias and ring on commit abc1234)" in text
    assert "at three crossings" in text and "ss-cold" not in text
    assert "| Block | Deck | Commit | ff-low-hot | ss-fast-rc | ff-slow-rc |" in text


def test_earlier_table_loses_the_retired_crossing():
    kept = crossings.read_table(read("crossings/table_without_commits.md"))
    assert not [cell for cell in kept[0] if cell[1] == "ss-cold"]
    assert kept[0][("mssf", "ff-low-hot")] == "**missed** hold (4 of 5 met) (435 s)"
    text = crossings.table({}, "runs", kept, "abc1234")
    assert "ss-cold" not in text and "202 s" not in text and "439 s" not in text
    assert "| pd | `pd` |  | **missed** ratio, saturation (3 of 5 met) (162 s) |" in text


def test_merge_keeps_earlier_rows_and_names_each_commit():
    kept = crossings.read_table(read("crossings/table_without_commits.md"))
    assert kept[0][("pd", "ff-low-hot")] == "**missed** ratio, saturation (3 of 5 met) (162 s)"
    assert kept[0][("outbuf", "ff-slow-rc")] == "all 5 checks met (1403 s)"
    assert len(kept[0]) == 15 and kept[1] == {}
    kept = (kept[0], {block: ["1111111"] for block in ("pd", "mssf", "nocgen", "divider", "outbuf")})
    results = {("bias", crossing): ({"ratio": True}, 600.0) for crossing in crossings.CROSSINGS}
    results[("ring", "ff-low-hot")] = ({"oscillates": False, "frequency": True}, 90.0)
    first = crossings.table(results, "runs", kept, "2222222")
    assert "| pd | `pd` | 1111111 | **missed** ratio, saturation (3 of 5 met) (162 s) | **missed** ratio, saturation" \
        " (3 of 5 met) (168 s) |" in first
    assert "| bias | `bias` | 2222222 | all 1 checks met (600 s) |" in first
    assert "| ring | `ring` | 2222222 | **missed** oscillates (1 of 2 met) (90 s) | not run |" in first
    assert "(runs of pd, mssf, nocgen, divider and outbuf on commit 1111111 and of bias and ring on commit" \
        " 2222222)" in first

    # Rerun one ring cell on a later commit: the row names both, and the new cell wins
    again = crossings.read_table(first)
    assert again[1]["ring"] == ["2222222"] and again[1]["pd"] == ["1111111"]
    second = crossings.table({("ring", "ff-slow-rc"): ({"oscillates": True}, 80.0),
                              ("pd", "ff-low-hot"): ({"ratio": False}, 10.0)}, "runs", again, "3333333")
    assert "| ring | `ring` | 2222222, 3333333 | **missed** oscillates (1 of 2 met) (90 s) | not run |" \
        " all 1 checks met (80 s) |" in second
    assert "| pd | `pd` | 1111111, 3333333 | **missed** ratio (0 of 1 met) (10 s) |" in second
    assert "(runs of pd on commits 1111111 and 3333333, of mssf, nocgen, divider and outbuf on commit 1111111, of" \
        " bias on commit 2222222 and of ring on commits 2222222 and 3333333)" in second
    assert crossings.read_table(second)[0] == {**again[0], ("ring", "ff-slow-rc"): "all 1 checks met (80 s)",
                                               ("pd", "ff-low-hot"): "**missed** ratio (0 of 1 met) (10 s)"}


def test_missing_table_starts_empty():
    assert crossings.read_table(None) == ({}, {})
    assert "(runs, none yet)" in crossings.table({}, "runs", crossings.read_table(None), "abc1234")


def test_rows_without_a_commit_say_so():
    text = crossings.table({}, "runs", crossings.read_table(read("crossings/table_without_commits.md")), "abc1234")
    assert "(runs of pd, mssf, nocgen, divider and outbuf on an unrecorded commit)" in text
    assert "| bias | `bias` |  | not run |" in text


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("| Block | Deck |", "| Name | Deck |"), "no block rows"),
    (lambda text: text.replace("| ff-slow-rc |\n|---", "| ff-hot |\n|---"), "does not know: ff-hot"),
    (lambda text: text.replace("| nocgen | `nocgen` |", "| phases | `nocgen` |"), "unknown block 'phases'"),
    (lambda text: text.replace("| divider | `divider` |", "| divider | `div` |"), "ran deck `div`"),
    (lambda text: text.replace(" (1400 s) |", " (1400 s) | extra |"), "7 cells, not 6"),
])
def test_garbled_table_is_refused(change, message):
    text = change(read("crossings/table_without_commits.md"))
    with pytest.raises(crossings.CrossingError, match=message):
        crossings.read_table(text)


def test_command_merges_into_the_earlier_table(tmp_path, monkeypatch):
    output = tmp_path / "crossings.md"
    output.write_text(read("crossings/table_without_commits.md"))
    monkeypatch.setattr(crossings, "run", lambda block, crossing, folder:
                        (block, crossing, {"frequency": crossing != "ff-low-hot"}, 40.0))
    monkeypatch.setattr(sys, "argv", ["crossings.py", "--blocks", "ring", "--folder", str(tmp_path / "runs"),
                                      "--output", str(output), "--commit", "abc1234", "--jobs", "1"])
    assert crossings.main() == 1
    text = output.read_text()
    assert "| ring | `ring` | abc1234 | **missed** frequency (0 of 1 met) (40 s) | all 1 checks met (40 s) |" in text
    assert "| outbuf | `outbuf` |  | all 5 checks met (1352 s) |" in text
    assert "| bias | `bias` |  | not run | not run | not run |" in text
    assert "on an unrecorded commit and of ring on commit abc1234)" in text


def test_command_sends_the_retired_crossing_to_its_corner(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(crossings, "run", lambda *arguments: pytest.fail("no deck may run"))
    monkeypatch.setattr(sys, "argv", ["crossings.py", "--crossings", "ss-cold", "--folder", str(tmp_path / "runs"),
                                      "--output", str(tmp_path / "crossings.md"), "--commit", "abc1234"])
    assert crossings.main() == 2
    assert "ss-cold is now the sign-off corner ss_cold" in capsys.readouterr().err
    assert not (tmp_path / "crossings.md").exists()
