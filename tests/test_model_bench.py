"""Model bench tests."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

LIMITS = """
[[corner]]
name = "tt"
[[corner]]
name = "ss"
[[corner]]
name = "cold"

[[spec]]
name = "jitter"
max = 4
corners = ["cold", "ss"]

[[spec]]
name = "lock_time"
max = 5

[[spec]]
name = "stray"
max = 5
corners = ["ss", "hot"]

[[spec]]
name = "empty"
max = 5
corners = []
"""


@pytest.fixture
def limits(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS)
    return path


# Corners of a row

def test_jitter_corners_come_from_the_project_limits():
    assert bench.row_corners("jitter") == ["ss", "ss_cold"]


def test_row_corners_keep_the_row_own_list(limits):
    assert bench.row_corners("jitter", limits) == ["cold", "ss"]


def test_row_without_corners_holds_at_every_corner(limits):
    assert bench.row_corners("lock_time", limits) == ["tt", "ss", "cold"]


@pytest.mark.parametrize("row, match", [("stray", "hot"), ("empty", "list of corner names"), ("missing", "no row")])
def test_row_corners_refuse_unknown_rows_and_corners(limits, row, match):
    with pytest.raises(bench.BenchFailed, match=match):
        bench.row_corners(row, limits)


def test_row_corners_refuse_a_garbled_file(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[spec]\nname = 'jitter'\n")
    with pytest.raises(bench.BenchFailed, match="cannot be read"):
        bench.row_corners("jitter", path)
    with pytest.raises(bench.BenchFailed, match="cannot be read"):
        bench.row_corners("jitter", tmp_path / "none.toml")
