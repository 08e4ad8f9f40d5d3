"""Doubled wire load table tests."""
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

from wires import (WiresError, breaking_scale, header_scale, limits, load_result, margin,  # noqa: E402
                   read_values, table)

LIMITS = """
[[spec]]
name = "range_low"
figure = "ring.f_low_ghz"
max = 3.0
unit = "GHz"

[[spec]]
name = "range_high"
figure = "ring.f_high_ghz"
min = 5.0
unit = "GHz"

[[spec]]
name = "bandwidth"
figure = "model.bw_mhz"
min = 8
max = 12
unit = "MHz"

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 20
unit = "mW"
corners = ["tt"]
"""

HEADER = "* tt wscale={scale}\n.temp 25\n.param vdd=0.7\n.param wscale={scale}\n"


def test_margin_to_the_nearer_bound():
    assert margin(2.1745, None, 3.0) == pytest.approx(0.8255)
    assert margin(6.2935, 5.0, None) == pytest.approx(1.2935)
    assert margin(10.18, 8, 12) == pytest.approx(1.82)
    # Nearer the lower bound, then nearer the upper one
    assert margin(8.5, 8, 12) == pytest.approx(0.5)
    assert margin(11.6, 8, 12) == pytest.approx(0.4)
    assert margin(13.0, 8, 12) == pytest.approx(-1.0)
    assert margin(7.0, 8, 12) == pytest.approx(-1.0)


@pytest.mark.parametrize("value", [math.nan, math.inf, None, "3.0"])
def test_margin_refuses_a_value_that_is_not_a_number(value):
    with pytest.raises(WiresError):
        margin(value, None, 3.0)


def test_margin_needs_a_bound():
    with pytest.raises(WiresError):
        margin(1.0, None, None)


def test_breaking_scale_on_a_line_through_two_runs():
    # band 15 at vhi falls from 6.2935 to 5.5 GHz: 5.0 GHz at 1 + 1.2935 / 0.7935
    assert breaking_scale(6.2935, 5.5, 5.0, keep_above=True) == pytest.approx(2.6301, abs=1e-4)
    # band 0 at vlo that rose with load would pass 3.0 GHz at 1 + 0.83 / 0.33
    assert breaking_scale(2.17, 2.5, 3.0, keep_above=False) == pytest.approx(3.5152, abs=1e-4)
    # Moving away from the bound never breaks
    assert breaking_scale(2.17, 1.9, 3.0, keep_above=False) is None
    assert breaking_scale(5.5, 6.0, 5.0, keep_above=True) is None
    assert breaking_scale(5.5, 5.5, 5.0, keep_above=True) is None


def test_breaking_scale_refuses_a_missing_figure():
    with pytest.raises(WiresError):
        breaking_scale(None, 5.5, 5.0, keep_above=True)


def test_read_values_keeps_the_corner_asked_for():
    text = "row,where,value,unit,netlist\nduty,tt wscale=2.0,0.5367,%,schematic\nduty,ss wscale=2.0,0.71,%,schematic\n"
    assert read_values(text, "tt") == {"duty": 0.5367}
    assert read_values(text, "ss") == {"duty": 0.71}
    assert read_values(text, "ff") == {}


@pytest.mark.parametrize("text", [
    "",
    None,
    "row,corner,value\nduty,tt,0.5\n",
    "row,where,value\nduty,tt,abc\n",
    "row,where,value\nduty,,0.5\n",
    "row,where,value\nduty,tt,nan\n",
])
def test_read_values_refuses_a_garbled_file(text):
    with pytest.raises(WiresError):
        read_values(text, "tt")


def test_header_scale_reads_the_one_wscale_line():
    assert header_scale(HEADER.format(scale="2.0")) == 2.0
    assert header_scale(HEADER.format(scale="1.0")) == 1.0
    with pytest.raises(WiresError):
        header_scale("* tt\n.param vdd=0.7\n")
    with pytest.raises(WiresError):
        header_scale(HEADER.format(scale="1.0") + ".param wscale=2.0\n")


def write_run(folder, status=0, scale=1.0, values=None):
    folder.mkdir(parents=True)
    (folder / "status.txt").write_text(f"{status}\n")
    (folder / "header.spice").write_text(HEADER.format(scale=scale))
    if values is not None:
        (folder / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(
            f"{row},{where},{value},GHz,schematic\n" for row, where, value in values))


def test_load_result_checks_status_and_header(tmp_path):
    write_run(tmp_path / "good", scale=2.0, values=[("range_high", "tt wscale=2.0", 5.5)])
    assert load_result(tmp_path / "good", "tt", 2.0) == {"range_high": 5.5}
    write_run(tmp_path / "wrong", scale=1.0, values=[("range_high", "tt", 5.5)])
    with pytest.raises(WiresError, match="wscale 1"):
        load_result(tmp_path / "wrong", "tt", 2.0)
    write_run(tmp_path / "missed", status=1, values=[("range_high", "tt", 4.5)])
    assert load_result(tmp_path / "missed", "tt", 1.0) == {"range_high": 4.5}
    write_run(tmp_path / "failed", status=1)
    with pytest.raises(WiresError, match="exited 1 with no figure"):
        load_result(tmp_path / "failed", "tt", 1.0)
    write_run(tmp_path / "failed-empty", status=1, values=[])
    with pytest.raises(WiresError, match="exited 1 with no figure"):
        load_result(tmp_path / "failed-empty", "tt", 1.0)
    write_run(tmp_path / "empty")
    with pytest.raises(WiresError, match="missing"):
        load_result(tmp_path / "empty", "tt", 1.0)
    with pytest.raises(WiresError, match="not run"):
        load_result(tmp_path / "absent", "tt", 1.0)


def test_table_gives_both_loads_margins_and_change(tmp_path):
    results = tmp_path / "results"
    write_run(results / "ring-tt-stated", values=[("range_low", "tt", 2.1745), ("range_high", "tt", 6.2935)])
    write_run(results / "ring-tt-doubled", scale=2.0,
              values=[("range_low", "tt wscale=2.0", 1.9), ("range_high", "tt wscale=2.0", 5.5)])
    text, problems = table(results, LIMITS, "abc1234", benches=("ring", "model", "loop"))
    assert "commit abc1234" in text
    assert "| range_high | tt | at least 5 GHz | 6.293 | 5.5 | 1.293 | 0.5 | -0.7935 |" in text
    assert "| range_low | tt | at most 3 GHz | 2.175 | 1.9 | 0.8255 | 1.1 | -0.2745 |" in text
    # A corner with no runs says so, and the power row appears at tt alone
    assert "| range_high | ss | at least 5 GHz | not run | not run |" in text
    assert sum(line.startswith("| power |") for line in text.splitlines()) == 1
    assert "| tt | 2.175 / 1.9 | 6.293 / 5.5 | 2.63 |" in text
    assert "| ss | not run | not run | not known |" in text
    assert problems == []


def test_table_names_a_run_without_the_row(tmp_path):
    results = tmp_path / "results"
    write_run(results / "ring-tt-stated", values=[("range_low", "tt", 2.1745)])
    write_run(results / "ring-tt-doubled", scale=2.0, values=[("range_low", "tt wscale=2.0", 1.9)])
    text, problems = table(results, LIMITS, "abc1234", benches=("ring",))
    assert "ring-tt-stated: no figure for range_high" in problems
    assert "| range_high | tt | at least 5 GHz | no figure | no figure |" in text


def test_limits_refuse_a_row_without_bounds():
    with pytest.raises(WiresError):
        limits('[[spec]]\nname = "x"\nfigure = "ring.x"\n')
    with pytest.raises(WiresError):
        limits("not toml [")
    with pytest.raises(WiresError):
        limits("")
