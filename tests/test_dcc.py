"""Duty measurement tests."""
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from wenmere.duty import DutyError, crossings, duty_cycle, waveform_duty, worst_error

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 250e-12


def trapezoid(duty, cycles=12, rise=30e-12, fall=20e-12, step=0.5e-12, vdd=0.7, delay=37e-12):
    """A clock whose high time at vdd/2 is exactly duty times the period."""
    starts = delay + np.arange(-1, cycles + 1) * PERIOD
    corners = np.column_stack([starts - rise / 2, starts + rise / 2,
                               starts + duty * PERIOD - fall / 2, starts + duty * PERIOD + fall / 2]).ravel()
    levels = np.tile([0.0, vdd, vdd, 0.0], len(starts))
    time = np.arange(0.0, cycles * PERIOD, step)
    return time, np.interp(time, corners, levels)


# Known answers

@pytest.mark.parametrize("duty", [0.4, 0.5, 0.6])
def test_waveform_duty_known_answer(duty):
    time, value = trapezoid(duty)
    measured = waveform_duty(time, value, 0.35, start=PERIOD, stop=11 * PERIOD)
    assert measured == pytest.approx(100 * duty, abs=0.01)


def test_duty_from_edges_known_answer():
    rising = np.arange(5) * PERIOD
    falling = rising + 0.45 * PERIOD
    assert duty_cycle(rising, falling) == pytest.approx(45.0, abs=1e-9)


def test_window_keeps_whole_periods_only():
    # The last period is longer and lies partly outside the window, so it must not count
    rising = np.array([0.0, 1.0, 2.0, 3.0, 5.0]) * PERIOD
    falling = rising + 0.3 * PERIOD
    assert duty_cycle(rising, falling, start=0.0, stop=3.5 * PERIOD) == pytest.approx(30.0, abs=1e-9)


def test_crossings_interpolate_between_samples():
    time = np.array([0.0, 10e-12, 20e-12, 30e-12])
    value = np.array([0.0, 0.7, 0.7, 0.0])
    rising, falling = crossings(time, value, 0.175)
    assert rising == pytest.approx([2.5e-12])
    assert falling == pytest.approx([27.5e-12])


# Swapped edges and inverted signals

def test_swapped_edges_give_the_complement():
    rising = np.arange(6) * PERIOD
    falling = rising + 0.42 * PERIOD
    assert duty_cycle(rising, falling) == pytest.approx(42.0, abs=1e-9)
    assert duty_cycle(falling, rising, start=falling[0]) == pytest.approx(58.0, abs=1e-9)


def test_inverted_waveform_gives_the_complement():
    time, value = trapezoid(0.42)
    direct = waveform_duty(time, value, 0.35, start=PERIOD, stop=11 * PERIOD)
    inverted = waveform_duty(time, 0.7 - value, 0.35, start=PERIOD, stop=11 * PERIOD)
    assert direct == pytest.approx(42.0, abs=0.01)
    assert inverted == pytest.approx(58.0, abs=0.01)


def test_falling_edge_swapped_into_the_next_period_is_refused():
    rising = np.arange(5) * PERIOD
    falling = rising + 0.5 * PERIOD
    falling[2] = rising[3] + 0.1 * PERIOD
    falling.sort()
    with pytest.raises(DutyError, match="falling edges between"):
        duty_cycle(rising, falling)


# Worst case, picked in both orders

def test_worst_error_picks_the_largest_deviation_either_side():
    assert worst_error({"out": 50.4, "outb": 48.9}) == ("outb", pytest.approx(1.1))
    assert worst_error({"outb": 48.9, "out": 50.4}) == ("outb", pytest.approx(1.1))
    assert worst_error({"a": 51.2, "b": 49.5}) == ("a", pytest.approx(1.2))
    assert worst_error({"b": 49.5, "a": 51.2}) == ("a", pytest.approx(1.2))


def test_worst_error_about_another_centre():
    assert worst_error({"x": 40.0, "y": 61.0}, centre=45.0) == ("y", pytest.approx(16.0))


# Missing or garbled input

def test_missing_falling_edge_is_refused():
    rising = np.arange(6) * PERIOD
    falling = np.delete(rising + 0.5 * PERIOD, 3)
    with pytest.raises(DutyError, match="0 falling edges"):
        duty_cycle(rising, falling)


def test_extra_falling_edge_is_refused():
    rising = np.arange(4) * PERIOD
    falling = np.sort(np.append(rising + 0.5 * PERIOD, 1.2 * PERIOD))
    with pytest.raises(DutyError, match="2 falling edges"):
        duty_cycle(rising, falling)


def test_too_few_edges_are_refused():
    with pytest.raises(DutyError, match="need two"):
        duty_cycle([0.0], [0.5 * PERIOD])
    with pytest.raises(DutyError, match="need two"):
        duty_cycle([], [])
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(DutyError, match="need two"):
        waveform_duty(time, np.full_like(time, 0.7), 0.35)


def test_garbled_edges_are_refused():
    with pytest.raises(DutyError, match="not strictly increasing"):
        duty_cycle([0.0, 2 * PERIOD, PERIOD], [0.5 * PERIOD, 1.5 * PERIOD, 2.5 * PERIOD])
    with pytest.raises(DutyError, match="nan or inf"):
        duty_cycle([0.0, math.nan, 2 * PERIOD], [0.5 * PERIOD])
    with pytest.raises(DutyError, match="empty window"):
        duty_cycle([0.0, PERIOD], [0.5 * PERIOD], start=PERIOD, stop=0.0)


def test_garbled_waveform_is_refused():
    time, value = trapezoid(0.5)
    with pytest.raises(DutyError, match="samples"):
        crossings(time, value[:-1], 0.35)
    with pytest.raises(DutyError, match="strictly increasing"):
        crossings(time[::-1], value, 0.35)
    broken = value.copy()
    broken[40] = math.nan
    with pytest.raises(DutyError, match="nan or inf"):
        crossings(time, broken, 0.35)
    with pytest.raises(DutyError, match="level"):
        crossings(time, value, math.nan)


def test_worst_error_refuses_empty_and_non_numbers():
    with pytest.raises(DutyError, match="no duty"):
        worst_error({})
    with pytest.raises(DutyError, match="nan"):
        worst_error({"out": 50.1, "outb": math.nan})
    with pytest.raises(DutyError, match="None"):
        worst_error({"out": None})


# Bench corners

def test_bench_refuses_a_corner_without_ring_node_data(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.7\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_CORNER="ss_hot", SIGNOFF_DIR=str(tmp_path / "run"))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "dcc.py")], capture_output=True, text=True,
                          env=environment)
    assert done.returncode == 1
    assert "dcc: FAILED: no ring node data for corner 'ss_hot'; known: tt, ss, ff, ss_cold, ff_hot" in done.stderr
    assert "duty_error_pct" not in done.stdout
    assert not list((tmp_path / "run").glob("*.sp"))
