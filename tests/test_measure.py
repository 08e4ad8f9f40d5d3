"""Waveform measurement tests."""
import math
from pathlib import Path

import numpy as np
import pytest

from wenmere.measure import (WaveformError, average_power, crossings, cycles_per_reference,
                             phase_error, read_wrdata, settled, settling_time, spur_dbc)

CASES = Path(__file__).resolve().parent / "cases"
FREF = 250e6
TREF = 1 / FREF


def ring_edges(frequency, stop, start=0.0, modulation=None):
    count = np.arange(int((stop - start) * frequency) + 1)
    edges = start + count / frequency
    if modulation is not None:
        edges = edges + modulation(edges)
    return edges


# wrdata reader

def test_read_wrdata_from_ngspice():
    waves = read_wrdata(CASES / "wrdata_rc.dat", ["v(a)", "b", "i(vmeter)"])
    assert set(waves) == {"time", "v(a)", "b", "i(vmeter)"}
    assert len(waves["time"]) == 71
    assert waves["v(a)"].max() == pytest.approx(0.7)
    np.testing.assert_allclose(waves["i(vmeter)"], waves["v(a)"] / 2e3, rtol=1e-6, atol=1e-12)
    assert np.all(waves["b"] <= waves["v(a)"].max())

    # Pin the RC node at 56 ps, where a column holding the time axis would read 5.6e-11
    at = int(np.argmin(np.abs(waves["time"] - 56e-12)))
    assert waves["time"][at] == pytest.approx(56e-12)
    assert waves["b"][at] == pytest.approx(0.579676, rel=1e-5)
    assert not np.allclose(waves["b"], waves["time"])


def test_read_wrdata_name_forms(tmp_path):
    path = tmp_path / "forms.dat"
    path.write_text(" time v(ref) vc i(vmeter)\n 0 0.1 0.2 0.3\n 1e-12 0.4 0.5 0.6\n")
    waves = read_wrdata(path, ["ref", "v(vc)", "I(VMETER)"])
    np.testing.assert_allclose(waves["ref"], [0.1, 0.4])
    np.testing.assert_allclose(waves["v(vc)"], [0.2, 0.5])
    np.testing.assert_allclose(waves["I(VMETER)"], [0.3, 0.6])
    np.testing.assert_allclose(waves["time"], [0, 1e-12])


@pytest.mark.parametrize("name", ["wrdata_empty.dat", "wrdata_truncated.dat", "wrdata_text.dat",
                                  "no_such_file.dat"])
def test_read_wrdata_bad_files(name):
    with pytest.raises(WaveformError):
        read_wrdata(CASES / name, ["v(a)"])


def test_read_wrdata_missing_name():
    with pytest.raises(WaveformError, match="no vector 'v\\(div\\)'"):
        read_wrdata(CASES / "wrdata_rc.dat", ["v(a)", "v(div)"])


def test_read_wrdata_header_only_and_no_header(tmp_path):
    path = tmp_path / "header.dat"
    path.write_text(" time v(a)\n")
    with pytest.raises(WaveformError, match="no data"):
        read_wrdata(path, ["v(a)"])
    path.write_text(" 0 1\n 1 2\n")
    with pytest.raises(WaveformError, match="header"):
        read_wrdata(path, ["v(a)"])


# Edge crossings

def test_crossings_rise_and_fall_of_sine():
    time = np.linspace(0, 10e-9, 20001)
    values = 0.35 + 0.35 * np.sin(2 * math.pi * 1e9 * time)
    rise = crossings(time, values, 0.35, "rise")
    fall = crossings(time, values, 0.35, "fall")
    np.testing.assert_allclose(rise, np.arange(1, 10) * 1e-9, atol=1e-15)
    np.testing.assert_allclose(fall, np.arange(0, 10) * 1e-9 + 0.5e-9, atol=1e-15)


def test_crossings_interpolate_ramp():
    time = np.array([0.0, 1e-12, 3e-12, 4e-12])
    values = np.array([0.0, 0.1, 0.7, 0.0])
    assert crossings(time, values, 0.35, "rise") == pytest.approx([1e-12 + 2e-12 * 0.25 / 0.6])
    assert crossings(time, values, 0.35, "fall") == pytest.approx([3.5e-12])


def test_crossings_reject_unknown_edge():
    with pytest.raises(ValueError):
        crossings([0, 1], [0, 1], 0.5, "both")


# Cycle count

def test_cycles_per_reference_exact_and_slipping():
    ref = np.arange(11) * TREF + 0.1e-9
    assert list(cycles_per_reference(ref, ring_edges(4e9, 45e-9, start=3e-12))) == [16] * 10
    counts = cycles_per_reference(ref, ring_edges(4.1e9, 45e-9))
    assert set(counts) == {16, 17}
    assert counts.sum() == pytest.approx(4.1e9 * 10 * TREF, abs=1)


def test_cycles_per_reference_half_open_interval():
    assert list(cycles_per_reference([0.0, 1.0, 2.0], [0.0, 0.5, 1.0, 1.5, 1.999])) == [2, 3]


# Phase error

def test_phase_error_sign():
    ref = np.arange(5) * TREF + 1e-9
    times, late = phase_error(ref, ref + 30e-12)
    np.testing.assert_allclose(times, ref)
    np.testing.assert_allclose(late, 30e-12, atol=1e-18)
    _, early = phase_error(ref, ref - 30e-12)
    np.testing.assert_allclose(early, -30e-12, atol=1e-18)


def test_phase_error_picks_nearest_in_both_orders():
    ref = np.array([10e-9])
    assert phase_error(ref, [9e-9, 10.5e-9])[1] == pytest.approx([0.5e-9])
    assert phase_error(ref, [9.5e-9, 11e-9])[1] == pytest.approx([-0.5e-9])


def test_phase_error_step():
    ref = np.arange(20) * TREF
    step = np.where(np.arange(20) >= 8, 100e-12, 0.0)
    _, errors = phase_error(ref, ref + 20e-12 + step)
    np.testing.assert_allclose(errors[:8], 20e-12, atol=1e-18)
    np.testing.assert_allclose(errors[8:], 120e-12, atol=1e-18)


# Settling

def test_settled_flat_and_noisy():
    errors = 50e-12 + 1e-12 * np.sin(np.arange(30))
    assert settled(errors, 10, 3e-12)
    assert not settled(errors, 10, 0.5e-12)
    assert not settled(errors[:5], 10, 3e-12)


@pytest.mark.parametrize("where", [0, -1])
def test_settled_outlier_at_either_end(where):
    errors = np.full(20, 10e-12)
    errors[-10:][where] += 8e-12
    assert not settled(errors, 10, 5e-12)
    assert settled(errors, 10, 9e-12)


def test_settled_catches_drift():
    ramp = np.linspace(0, 8e-12, 10)
    assert not settled(ramp, 10, 5e-12)
    assert not settled(ramp[::-1], 10, 5e-12)


def test_settling_time_exponential():
    times = np.arange(60) * TREF
    tau = 20e-9
    errors = 100e-12 * np.exp(-times / tau)
    expected = math.ceil(tau * math.log(100 / 5) / TREF) * TREF
    assert settling_time(times, errors, 5e-12, final=0.0) == pytest.approx(expected)
    assert settling_time(times, -errors, 5e-12, final=0.0) == pytest.approx(expected)
    assert settling_time(times, np.full(60, 3e-12), 5e-12) == pytest.approx(0.0)


def test_settling_time_never():
    errors = np.zeros(20)
    errors[-1] = 50e-12
    assert settling_time(np.arange(20.0), errors, 5e-12, final=0.0) == math.inf


# Reference spur

def tone(peak, frequency=FREF, phase=0.7):
    return lambda t: peak * np.sin(2 * math.pi * frequency * t + phase)


def peak_for(dbc, f0):
    return 2 * 10 ** (dbc / 20) / (2 * math.pi * f0)


@pytest.mark.parametrize("dbc", [-40.0, -30.0, -55.0])
def test_spur_known_modulation(dbc):
    f0 = 4e9
    edges = ring_edges(f0, 12.3 * TREF, start=17e-12, modulation=tone(peak_for(dbc, f0)))
    assert spur_dbc(edges, FREF) == pytest.approx(dbc, abs=0.1)


def test_spur_at_5_ghz_with_offset_carrier():
    f0 = 5.013e9
    edges = ring_edges(f0, 10 * TREF, start=-3e-12, modulation=tone(peak_for(-40, f0), phase=2.1))
    assert spur_dbc(edges, FREF) == pytest.approx(-40, abs=0.1)


def test_spur_reports_fundamental_only():
    f0 = 4e9
    edges = ring_edges(f0, 12 * TREF, modulation=tone(peak_for(-30, f0), frequency=2 * FREF))
    assert spur_dbc(edges, FREF) < -60


def test_spur_needs_two_reference_periods():
    with pytest.raises(WaveformError):
        spur_dbc(ring_edges(4e9, 1.5 * TREF), FREF)


# Supply power

def test_average_power_constant_and_sign():
    time = np.linspace(0, 40e-9, 401)
    assert average_power(time, np.full(401, 2e-3), 0.7, 0, 40e-9) == pytest.approx(1.4e-3)
    assert average_power(time, np.full(401, -2e-3), 0.7, 0, 40e-9) == pytest.approx(-1.4e-3)


def test_average_power_window_inside_samples():
    time = np.array([0.0, 1.0, 4.0, 10.0])
    current = time * 1e-3
    assert average_power(time, current, 1.0, 0.5, 7.0) == pytest.approx(3.75e-3)


def test_average_power_pulse_train():
    time = np.linspace(0, 10 * TREF, 100001)
    current = np.where((time % TREF) < TREF / 4, 4e-3, 0.0)
    assert average_power(time, current, 0.7, 2 * TREF, 6 * TREF) == pytest.approx(0.7e-3, rel=1e-3)


def test_average_power_window_outside():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(WaveformError):
        average_power(time, np.ones(11), 0.7, 0.5e-9, 1.5e-9)
    with pytest.raises(WaveformError):
        average_power(time, np.ones(11), 0.7, 0.6e-9, 0.4e-9)


def test_read_wrdata_two_analyses_in_one_file(tmp_path):
    path = tmp_path / "twice.dat"
    path.write_text(" time v(a)\n 0 0\n 1e-12 1\n 0 0\n 1e-12 1\n")
    with pytest.raises(WaveformError, match="monotonic"):
        read_wrdata(path, ["v(a)"])


# Gaps found by one-line changes to the measurement code

def test_read_wrdata_refuses_nan(tmp_path):
    path = tmp_path / "nan.dat"
    path.write_text(" time v(a)\n 0 0.1\n 1e-12 nan\n")
    with pytest.raises(WaveformError, match="nan"):
        read_wrdata(path, ["v(a)"])


def test_read_wrdata_refuses_short_and_long_rows(tmp_path):
    path = tmp_path / "width.dat"
    path.write_text(" time v(a) v(b)\n 0 0.1 0.2\n 1e-12 0.3\n")
    with pytest.raises(WaveformError):
        read_wrdata(path, ["v(a)"])
    path.write_text(" time v(a)\n 0 0.1 0.2\n 1e-12 0.3 0.4\n")
    with pytest.raises(WaveformError, match="columns"):
        read_wrdata(path, ["v(a)"])


def test_phase_error_refuses_empty_edges():
    with pytest.raises(WaveformError):
        phase_error([], [1e-9, 2e-9])
    with pytest.raises(WaveformError):
        phase_error([1e-9, 2e-9], [])


def test_cycles_per_reference_refuses_too_few_reference_edges():
    with pytest.raises(WaveformError):
        cycles_per_reference([], np.arange(10) * 1e-10)
    with pytest.raises(WaveformError):
        cycles_per_reference([1e-9], np.arange(10) * 1e-10)


def test_settling_time_default_final_is_mean_of_last_ten():
    # The last ten errors average 10 ps, while the very last is 13 ps and the whole mean is far off
    times = np.arange(30) * TREF
    errors = np.array([100.0] * 10 + [40.0] * 5 + [11.0] * 5 + [7.0, 13.0] * 5) * 1e-12
    assert settling_time(times, errors, 4e-12) == pytest.approx(times[15])
    assert settling_time(times, errors, 4e-12, final=13e-12) == pytest.approx(times[29])
    assert settling_time(times, errors, 4e-12, final=errors.mean()) == math.inf
    assert settling_time(times, errors, 2.5e-12) == math.inf
