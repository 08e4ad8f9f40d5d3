"""Loop bench ring reference start and branch current tests."""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from wenmere.measure import WaveformError

SPEC = importlib.util.spec_from_file_location("loop_bench", Path(__file__).resolve().parent.parent / "benches" / "loop.py")
loop = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(loop)

TREF = 4e-9


def sawtooth(time, low=0.34, rise=0.036):
    """Reservoir-like node: ramps up over each period and drops back at each rise (2.51 ns on)."""
    return low + rise * ((time - 2.51e-9) % TREF) / TREF


# Period means and current drift

def test_period_means_of_a_ripple_and_a_ramp():
    # Uneven steps, as a transient run gives
    time = np.sort(np.concatenate([np.linspace(0, 40e-9, 4001), np.linspace(0, 40e-9, 777)]))
    edges = TREF * np.arange(11)
    ripple = 180e-6 + 20e-6 * np.sin(2 * np.pi * time / TREF)
    np.testing.assert_allclose(loop.period_means(time, ripple, edges), 180e-6, rtol=1e-6)
    ramp = 1e3 * time
    np.testing.assert_allclose(loop.period_means(time, ramp, edges), 1e3 * (edges[:-1] + TREF / 2), rtol=1e-9)


def test_current_drift_known_answer():
    time = np.linspace(0, 44e-9, 8801)
    edges = TREF * np.arange(11)
    # A PMOS drain current, negative, whose size grows by 100 ppm over the 40 ns window
    current = -180e-6 * (1 + 100e-6 * time / 40e-9) * (1 + 0.05 * np.sin(2 * np.pi * time / TREF))
    level, drift = loop.current_drift(time, current, edges)
    assert level == pytest.approx(180e-6 * (1 + 50e-6), rel=1e-6)
    assert drift == pytest.approx(100e-6, rel=0.02)
    _, falling = loop.current_drift(time, -180e-6 * (1 - 100e-6 * time / 40e-9), edges)
    assert falling == pytest.approx(-100e-6, rel=0.02)
    _, steady = loop.current_drift(time, np.full_like(time, 180e-6), edges)
    assert abs(steady) < 1e-12


def test_current_drift_refuses_bad_input():
    time = np.linspace(0, 44e-9, 881)
    edges = TREF * np.arange(11)
    current = np.full_like(time, 180e-6)
    with pytest.raises(WaveformError):
        loop.current_drift(time, current[:-1], edges)
    with pytest.raises(WaveformError):
        loop.current_drift(time, current, edges[:3])
    with pytest.raises(WaveformError):
        loop.current_drift(time, current, edges + 10e-9)
    with pytest.raises(WaveformError):
        loop.current_drift(time, current, edges[::-1])
    with pytest.raises(WaveformError):
        loop.current_drift(time, np.zeros_like(time), edges)
    with pytest.raises(WaveformError):
        loop.current_drift(time, np.append(current[:-1], np.nan), edges)


# Ring reference start in the loop's phase

def test_phase_state_picks_the_time_ahead_of_a_rise():
    time = np.linspace(1476e-9, 1500e-9, 24001)
    rises = 2.51e-9 + TREF * np.arange(369, 375)
    nodes = {"xpll.xring.xreference.x": sawtooth(time), "xpll.xring.xreference.vgate": np.full_like(time, 0.27)}
    at, state = loop.phase_state(time, nodes, rises, 2.13e-9)
    assert at == pytest.approx(rises[-1] - 2.13e-9, abs=1e-15)
    assert rises[-1] - at == pytest.approx(2.13e-9, abs=1e-15)
    # 1.87 ns into the ramp of 36 mV a period
    assert state["xpll.xring.xreference.x"] == pytest.approx(0.34 + 0.036 * 1.87e-9 / TREF, abs=2e-5)
    assert state["xpll.xring.xreference.vgate"] == pytest.approx(0.27)
    later, _ = loop.phase_state(time, nodes, rises, 40e-12)
    assert later > at


def test_phase_state_refuses_bad_input():
    time = np.linspace(1476e-9, 1500e-9, 2401)
    rises = 2.51e-9 + TREF * np.arange(369, 375)
    nodes = {"x": sawtooth(time)}
    with pytest.raises(WaveformError):
        loop.phase_state(time, nodes, rises, 40e-9)
    with pytest.raises(WaveformError):
        loop.phase_state(time, nodes, rises, -1e-9)
    with pytest.raises(WaveformError):
        loop.phase_state(time, nodes, rises, float("nan"))
    with pytest.raises(WaveformError):
        loop.phase_state(time, {"x": sawtooth(time)[:-1]}, rises, 2e-9)
    with pytest.raises(WaveformError):
        loop.phase_state(time, nodes, [], 2e-9)


def test_ring_start_holds_quiet_nodes_only():
    time = np.linspace(1476e-9, 1500e-9, 2401)
    ring = {"time": time, "rises": 2.51e-9 + TREF * np.arange(369, 375),
            "nodes": {"xpll.xring.xreference.x": sawtooth(time), "xpll.xring.bn": np.full_like(time, 0.22)},
            "quiet": ["xpll.xring.bn"]}
    _, held, free = loop.ring_start(ring, 2e-9)
    assert held == {"xpll.xring.bn": pytest.approx(0.22)}
    assert list(free) == ["xpll.xring.xreference.x"]


# Deck control

def test_control_saves_device_currents_by_name():
    lines = loop.control("tran 2p 10n", ["v(vc)", loop.RING_CURRENT], "loop.dat")
    assert f"save all {loop.RING_CURRENT}" in lines
    assert lines.index(f"save all {loop.RING_CURRENT}") < lines.index("tran 2p 10n")
    assert not any(line.startswith("save") for line in loop.control("tran 2p 10n", ["v(vc)"], "x.dat"))
