"""Loop bench comparison and lock verdict tests."""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from wenmere.measure import WaveformError

SPEC = importlib.util.spec_from_file_location("loop_bench", Path(__file__).resolve().parent.parent / "benches" / "loop.py")
loop = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(loop)

TREF = 4e-9
N = 16


def response(cycles=41, pole=0.5, amplitude=-100e-12, offset=300e-12, delay=0):
    """Phase error after a step: amplitude at the step, decaying by pole each cycle."""
    k = np.arange(cycles) - delay
    return offset + amplitude * pole ** np.clip(k, 0, None)


def edge_train(cycles=30, n=N, offset=1.5e-9, ramp=0.0, slip_at=None):
    """Reference, divider and ring edges of a loop with the divider offset ahead of the reference."""
    ref = 10e-9 + TREF * np.arange(cycles + 1)
    div = ref - offset + ramp * np.arange(cycles + 1)
    ring = []
    for index in range(cycles):
        count = n + (1 if index == slip_at else 0)
        ring += list(ref[index] + 10e-12 + (TREF - 20e-12) * np.arange(count) / count)
    return ref, div, np.array(ring)


# Step comparison

def test_identical_responses_agree():
    assert loop.step_error_pct(response(), response()) == pytest.approx(0, abs=1e-9)


def test_twice_the_amplitude_normalises_away():
    assert loop.step_error_pct(response(), response(amplitude=-200e-12, offset=-50e-12)) == pytest.approx(0, abs=1e-9)


def test_one_cycle_late_gives_half_the_step():
    # The late response still sits at the full step when the other has halved: 1 - 0.5
    assert loop.step_error_pct(response(), response(delay=1)) == pytest.approx(50, abs=0.01)
    assert loop.step_error_pct(response(delay=1), response()) == pytest.approx(50, abs=0.01)


def test_slower_pole_gives_known_gap():
    # 0.75^k - 0.5^k peaks at k = 2 with 0.3125
    assert loop.step_error_pct(response(), response(pole=0.75)) == pytest.approx(31.25, abs=0.05)


def test_step_comparison_refuses_bad_input():
    with pytest.raises(WaveformError):
        loop.step_error_pct(response(), response()[:-1])
    with pytest.raises(WaveformError):
        loop.step_error_pct([], [])
    with pytest.raises(WaveformError):
        loop.step_error_pct(response()[:5], response()[:5])
    with pytest.raises(WaveformError):
        loop.step_error_pct(np.where(np.arange(41) == 3, np.nan, response()), response())
    with pytest.raises(WaveformError):
        loop.step_error_pct(["a"] * 41, response())
    with pytest.raises(WaveformError):
        loop.step_error_pct(np.full(41, 3e-10), response())


# Lock verdict

def test_lock_on_a_clean_train():
    locked, counts, delays = loop.lock_verdict(*edge_train(), N, 5e-12)
    assert locked
    assert list(counts) == [N] * 10
    np.testing.assert_allclose(delays, 1.5e-9, atol=1e-15)


def test_one_slipped_cycle_is_not_lock():
    locked, counts, _ = loop.lock_verdict(*edge_train(slip_at=25), N, 5e-12)
    assert not locked
    assert sorted(counts) == [N] * 9 + [N + 1]


def test_slip_before_the_window_is_still_lock():
    assert loop.lock_verdict(*edge_train(slip_at=5), N, 5e-12)[0]


def test_drift_above_tolerance_is_not_lock():
    # 0.7 ps a cycle is 6.3 ps over the 10 judged edges
    assert not loop.lock_verdict(*edge_train(ramp=0.7e-12), N, 5e-12)[0]
    assert loop.lock_verdict(*edge_train(ramp=0.4e-12), N, 5e-12)[0]


def test_lock_refuses_bad_input():
    ref, div, ring = edge_train()
    with pytest.raises(WaveformError):
        loop.lock_verdict(ref[:5], div, ring, N, 5e-12)
    with pytest.raises(WaveformError):
        loop.lock_verdict(ref[::-1], div, ring, N, 5e-12)
    with pytest.raises(WaveformError):
        loop.lock_verdict(ref, [], ring, N, 5e-12)
    with pytest.raises(WaveformError):
        loop.lock_verdict(ref, div, np.append(ring, np.inf), N, 5e-12)


# Reference delay after the divider edge

def test_reference_delay_pairs_with_the_divider_edge_ahead():
    # A delay past half a period still pairs with the edge ahead, not the nearer one after
    ref = 10e-9 + TREF * np.arange(5)
    div = np.concatenate([ref - 2.6e-9, [ref[-1] + 1.4e-9]])
    np.testing.assert_allclose(loop.reference_delays(ref, div), 2.6e-9, atol=1e-15)
    np.testing.assert_allclose(loop.reference_delays(ref, div[::-1]), 2.6e-9, atol=1e-15)
    with pytest.raises(WaveformError):
        loop.reference_delays(ref, div + 3e-9)
    with pytest.raises(WaveformError):
        loop.reference_delays(ref, [])


# Drift before the step

def test_phase_drift_known_slope():
    times = 4e-9 * np.arange(20)
    delays = 1.5e-9 + 0.5e-12 * np.arange(20)
    assert loop.phase_drift(times, delays, 20e-9, 40e-9) == pytest.approx(2.5e-12, rel=1e-6)
    assert loop.phase_drift(times, -delays, 20e-9, 40e-9) == pytest.approx(-2.5e-12, rel=1e-6)
    with pytest.raises(WaveformError):
        loop.phase_drift(times, delays, 100e-9, 120e-9)
    with pytest.raises(WaveformError):
        loop.phase_drift(times, delays[:-1], 20e-9, 40e-9)


# Quiet nodes of the pre-run

def test_quiet_nodes_keep_only_settled_held_nodes():
    time = np.linspace(0, 8e-9, 81)
    waves = {
        "time": time,
        "xpll.ipd": 0.31 + 1e-6 * time / 8e-9,
        "xpll.xbias.x": np.where(time < 4e-9, 0.2, 0.35),
        "xpll.xbias.sctop": 0.35 + 0.3 * np.sin(2 * np.pi * 250e6 * time),
        "xpll.xpd.nout_3": np.full(81, 0.12),
        "xpll.xpd.q": np.zeros(81),
        "xpll.xbias.nfast#t": np.zeros(81),
        "xpll.xring.vbot": np.full(81, 0.28),
    }
    held = loop.quiet_nodes(waves, 4e-9)
    assert sorted(held) == ["xpll.ipd", "xpll.xbias.x", "xpll.xpd.nout_3"]
    assert held["xpll.ipd"] == pytest.approx(0.31 + 0.75e-6, abs=1e-9)
    assert held["xpll.xbias.x"] == pytest.approx(0.35, abs=1e-12)
    assert "xpll.xbias.x" not in loop.quiet_nodes(waves, 0)
    with pytest.raises(WaveformError):
        loop.quiet_nodes({key: value for key, value in waves.items() if key != "time"}, 4e-9)
    with pytest.raises(WaveformError):
        loop.quiet_nodes(waves, 9e-9)
    with pytest.raises(WaveformError):
        loop.quiet_nodes({"time": time, "xpll.xring.vbot": waves["xpll.xring.vbot"]}, 4e-9)
    with pytest.raises(WaveformError):
        loop.quiet_nodes(dict(waves, **{"xpll.ipd": np.full(81, np.nan)}), 4e-9)


# Codes from the ring table

def test_lock_vc_meets_the_target_frequency():
    from model.params import load
    from model.ring import frequency
    parameters = load(Path(__file__).resolve().parent / "cases" / "params_tt.json")
    vc = loop.lock_vc(parameters, 16, 8, 8)
    assert vc == pytest.approx(0.3612, abs=1e-3)
    assert frequency(parameters, 8, 8, vc) == pytest.approx(4e9, rel=1e-5)
    assert loop.lock_vc(parameters, 16, 0, 8) is None
    assert loop.lock_vc(parameters, 16, 15, 8) is None


def test_table_codes_pick_band_and_gain():
    from model.params import load
    parameters = load(Path(__file__).resolve().parent / "cases" / "params_tt.json")
    band, gain, vc = loop.table_codes(parameters, 16)
    assert (band, gain) == (8, 6)
    assert vc == pytest.approx(0.3528, abs=1e-3)
    assert loop.table_codes(parameters, 16, 20e6)[1] > gain > loop.table_codes(parameters, 16, 5e6)[1]
    assert loop.table_codes(parameters, 12)[0] < band < loop.table_codes(parameters, 20)[0]
    with pytest.raises(loop.SimulationFailed):
        loop.table_codes(parameters, 40)


def test_ratio_codes_take_each_ratio_own_lock_point():
    found = {"band": 9, "gain": 5, "vc_lock_v": 0.3795,
             "codes": {16: (9, 5, 0.3795), 12: (4, 4, 0.5107), 20: (12, 5, 0.5071)}}
    assert loop.ratio_codes(found, 12) == (4, 4, pytest.approx(0.5107))
    assert loop.ratio_codes(found, 20) == (12, 5, pytest.approx(0.5071))
    assert loop.ratio_codes(found, 16) == (9, 5, pytest.approx(0.3795))
    del found["codes"][20]
    assert loop.ratio_codes(found, 20) is None
    assert loop.ratio_codes({"band": 9, "gain": 5, "vc_lock_v": 0.3795}, 16) == (9, 5, pytest.approx(0.3795))
    assert loop.ratio_codes({"band": 9, "gain": 5, "vc_lock_v": 0.3795}, 12) is None
