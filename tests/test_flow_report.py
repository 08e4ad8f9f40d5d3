"""Flow report tests."""
from pathlib import Path

import pytest

from wenmere.flow_report import FlowReportError, main, route_violations, timing_report, worst

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    return CASES / name


# Known answers

def test_timing_report_in_ns():
    report = timing_report(case("sta_slow.rpt"))
    assert report["corner"] == "slow"
    assert report["setup_ns"] == pytest.approx(0.038013, abs=1e-9)
    assert report["hold_ns"] == pytest.approx(0.050534, abs=1e-9)
    assert report["cells"] == 2766
    assert report["area_um2"] == pytest.approx(512.347)


def test_ns_report_gives_the_same_slack():
    # A report in ns must not be scaled as if it were in ps
    assert timing_report(case("sta_slow_ns.rpt"))["setup_ns"] == pytest.approx(0.038013, abs=1e-9)


def test_negative_slack_keeps_its_sign():
    assert timing_report(case("sta_fast_violated.rpt"))["setup_ns"] == pytest.approx(-0.00725, abs=1e-9)


def test_route_violations_count_markers():
    assert route_violations(case("drc_three.rpt"), case("route_three.log"))["route_violations"] == 3


def test_clean_route_counts_zero():
    assert route_violations(case("drc_clean.rpt"), case("route_clean.log"))["route_violations"] == 0


def test_antenna_nets_are_added():
    counts = route_violations(case("drc_three.rpt"), case("route_three_antennas.log"))
    assert (counts["drc_markers"], counts["antenna_nets"], counts["route_violations"]) == (3, 2, 5)


# Worst corner in both orders

def test_worst_setup_slow_hold_fast():
    reports = [timing_report(case("sta_slow.rpt")), timing_report(case("sta_fast.rpt"))]
    for order in (reports, reports[::-1]):
        result = worst(order)
        assert (result["setup_corner"], result["hold_corner"]) == ("slow", "fast")
        assert result["setup_ns"] == pytest.approx(0.038013, abs=1e-9)
        assert result["hold_ns"] == pytest.approx(0.022163, abs=1e-9)


def test_worst_setup_fast_hold_slow():
    reports = [timing_report(case("sta_slow.rpt")), timing_report(case("sta_fast_violated.rpt"))]
    for order in (reports, reports[::-1]):
        result = worst(order)
        assert (result["setup_corner"], result["hold_corner"]) == ("fast", "slow")
        assert result["setup_ns"] == pytest.approx(-0.00725, abs=1e-9)
        assert result["hold_ns"] == pytest.approx(0.050534, abs=1e-9)


def test_command_prints_the_figures(capsys):
    status = main(["--drc", str(case("drc_clean.rpt")), "--route-log", str(case("route_clean.log")),
                   "--sta", str(case("sta_fast.rpt")), "--sta", str(case("sta_slow.rpt"))])
    printed = capsys.readouterr().out
    assert status == 0
    assert "route_violations = 0\n" in printed
    assert "setup_slack_ns = 0.0380\n" in printed
    assert "hold_slack_ns = 0.0222\n" in printed
    assert "cells = 2766\n" in printed


# Missing and garbled reports

@pytest.mark.parametrize("name", ["sta_missing.rpt", "sta_garbled.rpt", "sta_no_hold.rpt", "sta_unclocked.rpt"])
def test_bad_timing_report_is_refused(name):
    with pytest.raises(FlowReportError):
        timing_report(case(name))


def test_a_missing_corner_is_refused():
    with pytest.raises(FlowReportError, match="fast"):
        worst([timing_report(case("sta_slow.rpt"))])


def test_a_corner_given_twice_is_refused():
    with pytest.raises(FlowReportError, match="twice"):
        worst([timing_report(case("sta_slow.rpt")), timing_report(case("sta_slow_ns.rpt"))])


def test_corners_of_different_designs_are_refused():
    with pytest.raises(FlowReportError, match="disagree"):
        worst([timing_report(case("sta_slow.rpt")), timing_report(case("sta_other_design.rpt"))])


@pytest.mark.parametrize("drc, log", [
    ("drc_missing.rpt", "route_clean.log"),
    ("drc_clean.rpt", "route_missing.log"),
    ("drc_garbled.rpt", "route_three.log"),
    ("drc_three.rpt", "route_clean.log"),
    ("drc_clean.rpt", "route_unfinished.log"),
])
def test_bad_routing_reports_are_refused(drc, log):
    with pytest.raises(FlowReportError):
        route_violations(case(drc), case(log))


def test_command_fails_on_a_missing_report(capsys):
    status = main(["--drc", str(case("drc_missing.rpt")), "--route-log", str(case("route_clean.log")),
                   "--sta", str(case("sta_slow.rpt")), "--sta", str(case("sta_fast.rpt"))])
    assert status == 1
    assert "missing" in capsys.readouterr().err
