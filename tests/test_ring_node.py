"""Ring node shape tests."""
import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("ring_node", ROOT / "tools" / "ring_node.py")
ring_node = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ring_node)

PERIOD = 250e-12
VDD = 0.7


def node(low=0.28, high=0.7, rise=40e-12, fall=25e-12, cycles=8, step=0.25e-12, delay=31e-12):
    """A trapezoid from low to high whose full ramps last rise and fall, so its 20-80 % times are 0.6 of them."""
    starts = delay + np.arange(-1, cycles + 1) * PERIOD
    corners = np.column_stack([starts, starts + rise, starts + PERIOD / 2, starts + PERIOD / 2 + fall]).ravel()
    levels = np.tile([low, high, high, low], len(starts))
    time = np.arange(0.0, cycles * PERIOD, step)
    return time, np.interp(time, corners, levels)


# Known answer

def test_levels_edges_and_frequency_known_answer():
    shape = ring_node.node_shape(*node(), VDD)
    assert shape["frequency_hz"] == pytest.approx(4e9, rel=1e-4)
    assert shape["low_share"] == pytest.approx(0.4, abs=1e-4)
    assert shape["high_share"] == pytest.approx(1.0, abs=1e-4)
    assert shape["rise2080_s"] == pytest.approx(24e-12, abs=0.05e-12)
    assert shape["fall2080_s"] == pytest.approx(15e-12, abs=0.05e-12)
    assert shape["cycles"] >= 6


def test_low_level_is_a_share_of_the_given_supply():
    shape = ring_node.node_shape(*node(low=0.266, high=0.665), 0.665)
    assert shape["low_share"] == pytest.approx(0.4, abs=1e-4)


# Edges in both orders

def test_rise_and_fall_are_not_swapped():
    slow_rise = ring_node.node_shape(*node(rise=50e-12, fall=20e-12), VDD)
    slow_fall = ring_node.node_shape(*node(rise=20e-12, fall=50e-12), VDD)
    assert (slow_rise["rise2080_s"], slow_rise["fall2080_s"]) == (pytest.approx(30e-12, abs=0.05e-12),
                                                                  pytest.approx(12e-12, abs=0.05e-12))
    assert (slow_fall["rise2080_s"], slow_fall["fall2080_s"]) == (pytest.approx(12e-12, abs=0.05e-12),
                                                                  pytest.approx(30e-12, abs=0.05e-12))


def test_inverted_node_swaps_the_edges():
    time, values = node(rise=50e-12, fall=20e-12)
    shape = ring_node.node_shape(time, 0.98 - values, VDD)
    assert shape["rise2080_s"] == pytest.approx(12e-12, abs=0.05e-12)
    assert shape["fall2080_s"] == pytest.approx(30e-12, abs=0.05e-12)


# Missing or garbled input

def test_flat_node_is_refused():
    time = np.arange(0.0, 2e-9, 1e-12)
    with pytest.raises(ring_node.ShapeError, match="does not oscillate"):
        ring_node.node_shape(time, np.full_like(time, 0.5), VDD)


def test_too_few_cycles_are_refused():
    with pytest.raises(ring_node.ShapeError, match="need three"):
        ring_node.node_shape(*node(cycles=1), VDD)


def test_garbled_waveform_is_refused():
    time, values = node()
    with pytest.raises(ring_node.ShapeError, match="samples"):
        ring_node.node_shape(time, values[:-1], VDD)
    broken = values.copy()
    broken[100] = math.nan
    with pytest.raises(ring_node.ShapeError, match="nan"):
        ring_node.node_shape(time, broken, VDD)
    with pytest.raises(ring_node.ShapeError, match="strictly increasing"):
        ring_node.node_shape(time[::-1], values, VDD)
    with pytest.raises(ring_node.ShapeError, match="positive"):
        ring_node.node_shape(time, values, None)
    with pytest.raises(ring_node.ShapeError):
        ring_node.node_shape([], [], VDD)
