"""Loop model tests."""
import json
import math
from pathlib import Path

import numpy as np
import pytest

from model import analysis, params, ring
from model.analysis import LoopResponse
from model.loop import Loop, phase_errors
from model.params import ParameterError

CASES = Path(__file__).resolve().parent / "cases"
TT = CASES / "model_tt.json"
TREF = 4e-9
N = 16
BAND, GAIN = 8, 8


def raw():
    return json.loads(TT.read_text())


def build(data):
    return params.from_dict(data, "test set")


def sampled_loop(fu_hz, delay, n=16, c1=2e-13, ipd=37.5e-6, share=2 / 3):
    kvco = 2 * math.pi * fu_hz * c1 * n / (ipd * TREF)
    return LoopResponse(n, TREF, 0.42, 0.42, ipd, c1, kvco, share, delay)


def lock_state(p, band=BAND, gain=GAIN):
    vc = ring.lock_vc(p, band, gain, N * p.fref_hz)
    return vc, Loop.from_state(p, N, band, gain, vc, phase_offset_s=1.8e-9)


def detector_errors(cycles):
    return np.array(phase_errors(cycles))


# Parameter files

def test_load_hand_set():
    p = params.load(TT)
    assert p.corner == "tt"
    assert p.ring.f_hz.shape == (16, 2, 8)
    assert p.detector.close[16].cycles == 13
    assert p.filter.transfer[20].cycles == 18
    assert p.noise is None
    assert [p.preset(code) for code in (0b00, 0b01, 0b10, 0b11)] == pytest.approx([0.21, 0.42, 0.63, 0.42])
    with pytest.raises(ValueError):
        p.preset(4)


@pytest.mark.parametrize("section, key, match", [
    ("detector", "c1_f", "detector.c1_f: missing"),
    ("filter", "share", "filter.share: missing"),
    (None, "presets_v", "presets_v: missing"),
    ("ring", "vc_v", "ring.vc_v: missing"),
])
def test_load_refuses_missing_key(tmp_path, section, key, match):
    data = raw()
    del (data[section] if section else data)[key]
    path = tmp_path / "missing.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ParameterError, match=match):
        params.load(path)


@pytest.mark.parametrize("change, match", [
    (lambda d: d["detector"].update(c1_f="2e-13"), "detector.c1_f: expected a finite number"),
    (lambda d: d["detector"].update(c1_f=float("nan")), "detector.c1_f: expected a finite number"),
    (lambda d: d["filter"].update(share=1.5), "filter.share: must be at most"),
    (lambda d: d["detector"].update(ipd_a=d["detector"]["ipd_a"][:-1]), "detector.ipd_a: expected 6 values"),
    (lambda d: d["ring"].update(f_hz=d["ring"]["f_hz"][:-1]), "ring.f_hz: expected shape"),
    (lambda d: d["ring"]["f_hz"][3][1].__setitem__(2, "fast"), "ring.f_hz"),
    (lambda d: d["detector"]["close"]["16"].update(cycles=16), "detector.close.16.cycles"),
    (lambda d: d["filter"]["transfer"]["12"].update(cycles=9), "filter.transfer.12.cycles"),
    (lambda d: d["ring"].update(gain_codes=[0, 12]), "ring.gain_codes"),
])
def test_load_refuses_garbled_value(change, match):
    data = raw()
    change(data)
    with pytest.raises(ParameterError, match=match):
        build(data)


@pytest.mark.parametrize("section, key, values", [
    ("ring", "vc_v", [0.0, 0.105, 0.21, 0.21, 0.42, 0.525, 0.63, 0.7]),
    ("ring", "vc_v", [0.0, 0.105, 0.315, 0.21, 0.42, 0.525, 0.63, 0.7]),
    ("detector", "vs_v", [0.7, 0.6, 0.45, 0.3, 0.14, 0.0]),
])
def test_load_refuses_non_increasing_axis(section, key, values):
    data = raw()
    data[section][key] = values
    with pytest.raises(ParameterError, match="not strictly increasing"):
        build(data)


def test_load_refuses_missing_and_broken_files(tmp_path):
    with pytest.raises(ParameterError, match="no such parameter file"):
        params.load(tmp_path / "params_tt.json")
    broken = tmp_path / "broken.json"
    broken.write_text(TT.read_text()[:500])
    with pytest.raises(ParameterError, match="not valid JSON"):
        params.load(broken)


def test_load_refuses_short_noise_table():
    data = raw()
    freq = [1e5, 1e6, 1e7, 1.25e8]
    data["noise"] = {"freq_hz": freq, "ring_rad2_per_hz": [1e-10] * 4,
                     "input_s2_per_hz": {name: [0.0] * 4 for name in params.NOISE_SOURCES}}
    with pytest.raises(ParameterError, match="noise.freq_hz: must span"):
        build(data)


# Ring table

def test_ring_interpolates_and_extrapolates():
    p = params.load(TT)
    table = p.ring.f_hz[5]
    assert ring.frequency(p, 5, 0, 0.42) == pytest.approx(table[0][4])
    assert ring.frequency(p, 5, 15, 0.3675) == pytest.approx(0.5 * (table[1][3] + table[1][4]))
    assert ring.frequency(p, 5, 7.5, 0.63) == pytest.approx(0.5 * (table[0][6] + table[1][6]))
    above = table[1][7] + (table[1][7] - table[1][6]) * 0.1 / 0.07
    assert ring.frequency(p, 5, 15, 0.8) == pytest.approx(above)
    with pytest.raises(ValueError):
        ring.frequency(p, 16, 8, 0.42)
    with pytest.raises(ValueError):
        ring.frequency(p, 5, 16, 0.42)


# Sampled loop against the analytic loop

@pytest.mark.parametrize("fu_hz, expected_mhz", [(8.0e6, 12.9), (6.6e6, 9.7)])
def test_bandwidth_of_analytic_loop(fu_hz, expected_mhz):
    # Transfer at the end of a 3.2 ns window, 0.8 of a period after the divider edge
    response = sampled_loop(fu_hz, 0.8)
    assert response.fu_hz == pytest.approx(fu_hz)
    assert response.bandwidth_hz() / 1e6 == pytest.approx(expected_mhz, abs=0.05)


@pytest.mark.parametrize("fu_hz", [8.8e6, 9.4e6])
def test_poles_and_margin_of_analytic_loop(fu_hz):
    response = sampled_loop(fu_hz, 0.9)

    # Solve the quadratic by hand
    gain, share, pole, delay = response.loop_gain, 2 / 3, 1 / 3, 0.9
    b = -(1 + pole) + gain * share * (1 - delay)
    c = pole + gain * share * delay
    root = complex(-b / 2, math.sqrt(c - b * b / 4))
    poles = sorted(response.poles(), key=lambda z: z.imag)
    assert poles[1] == pytest.approx(root, abs=1e-9)
    assert 0.65 < root.real < 0.70 and 0.17 < root.imag < 0.22

    # Check the margin against the crossing's phase
    crossing = response.crossover_hz()
    assert abs(response.open_loop(response.at(crossing))) == pytest.approx(1.0, abs=1e-9)
    assert 64.0 < response.phase_margin_deg() < 67.0
    assert 15.0 < response.bandwidth_hz() / 1e6 < 18.0


def test_delay_lowers_margin():
    early, late = sampled_loop(6.4e6, 0.5), sampled_loop(6.4e6, 0.95)
    assert late.phase_margin_deg() < early.phase_margin_deg() - 3
    assert late.bandwidth_hz() > early.bandwidth_hz()


def test_loop_response_from_table():
    p = params.load(TT)
    vc = ring.lock_vc(p, BAND, GAIN, N * p.fref_hz)
    response = analysis.loop_response(p, N, BAND, GAIN, vc)
    kvco = (ring.frequency(p, BAND, GAIN, vc + 1e-4) - ring.frequency(p, BAND, GAIN, vc - 1e-4)) / 2e-4
    ipd = np.interp(vc, p.detector.vs_v, p.detector.ipd_a)
    fu = ipd * TREF / (2 * math.pi * 2e-13) * kvco / N
    assert response.fu_hz == pytest.approx(fu, rel=1e-3)
    assert response.delay_fraction == pytest.approx((14 / (N * p.fref_hz) + 100e-12) / TREF, rel=1e-3)
    assert analysis.bandwidth_mhz(p, N, BAND, GAIN, vc) == pytest.approx(response.bandwidth_hz() / 1e6)
    assert 60 < analysis.phase_margin_deg(p, N, BAND, GAIN, vc) < 80


@pytest.mark.parametrize("section, key", [("detector", "ipd_a"), ("detector", "c1_f")])
def test_factor_of_two_moves_bandwidth(section, key):
    p = params.load(TT)
    vc = ring.lock_vc(p, BAND, GAIN, N * p.fref_hz)
    nominal = analysis.bandwidth_mhz(p, N, BAND, GAIN, vc)
    data = raw()
    value = data[section][key]
    data[section][key] = [2 * item for item in value] if isinstance(value, list) else 2 * value
    doubled = analysis.bandwidth_mhz(build(data), N, BAND, GAIN, vc)
    if key == "ipd_a":
        assert doubled > 1.5 * nominal
    else:
        assert doubled < 0.7 * nominal


def test_swapped_sign_is_unstable():
    response = sampled_loop(6.4e6, 0.9)
    swapped = LoopResponse(16, TREF, 0.42, 0.42, response.ipd_a, response.c1_f, -response.kvco_hz_per_v,
                           response.share, 0.9)
    assert response.stable and not swapped.stable
    with pytest.raises(ValueError, match="unstable"):
        swapped.bandwidth_hz()


# Noise integration

def test_flat_spectrum_integrates_exactly():
    freq = np.array([1e4, 1e5, 1e6, 1e7, 1.25e8])
    psd = np.full(5, 3e-12)
    assert analysis.integrate_psd(freq, psd, 1e4, 1.25e8) == pytest.approx(3e-12 * (1.25e8 - 1e4), rel=1e-9)
    assert analysis.integrate_psd(freq, psd, 2e5, 3e6) == pytest.approx(3e-12 * 2.8e6, rel=1e-9)
    slope = 1e-2 / freq ** 2
    assert analysis.integrate_psd(freq, slope, 1e4, 1e6) == pytest.approx(1e-2 * (1e-4 - 1e-6), rel=1e-4)
    with pytest.raises(ValueError):
        analysis.integrate_psd(freq, psd, 1e3, 1e6)


def noise_section(ring_psd=0.0, current_psd=0.0, inputs=None, outputs=None):
    """A flat noise section over the model's band, zero for every source not given."""
    freq = [1e4, 1e5, 1e6, 1e7, 1e8, 1.25e8]
    flat = lambda value: [value] * len(freq)  # noqa: E731
    return {"freq_hz": freq, "ring_rad2_per_hz": flat(ring_psd), "ring_current_rad2_per_hz": flat(current_psd),
            "input_s2_per_hz": {name: flat((inputs or {}).get(name, 0.0)) for name in params.NOISE_SOURCES},
            "output_s2_per_hz": {name: flat((outputs or {}).get(name, 0.0)) for name in params.OUTPUT_NOISE_SOURCES}}


def noisy_set(ring_psd, detector_psd):
    data = raw()
    data["noise"] = noise_section(ring_psd, inputs={"detector": detector_psd})
    return build(data)


def test_jitter_of_known_spectra():
    p = noisy_set(1e-10, 1e-30)
    vc = ring.lock_vc(p, BAND, GAIN, N * p.fref_hz)
    carrier = 2 * math.pi * N * p.fref_hz

    # Pass the detector's time noise far inside the loop
    low = analysis.jitter_ps(p, N, BAND, GAIN, vc, f_lo=1e4, f_hi=2e4)
    assert low["detector"] == pytest.approx(math.sqrt(1e-30 * 1e4) * 1e12, rel=1e-4)
    assert low["filter"] < 1e-9
    free_ring = math.sqrt(1e-10 * 1e4) / carrier * 1e12
    assert low["ring"] < 0.01 * free_ring

    # Leave the ring free far outside the loop
    high = analysis.jitter_ps(p, N, BAND, GAIN, vc, f_lo=1e8, f_hi=1.25e8)
    free_ring = math.sqrt(1e-10 * 2.5e7) / carrier * 1e12
    assert 0.8 * free_ring < high["ring"] < 1.2 * free_ring
    assert high["detector"] < 0.1 * math.sqrt(1e-30 * 2.5e7) * 1e12
    total = math.sqrt(sum(high[name] ** 2 for name in
                          ("ring", "ring_current") + params.NOISE_SOURCES + params.OUTPUT_NOISE_SOURCES))
    assert high["total"] == pytest.approx(total)


def test_white_input_noise_matches_impulse_response():
    p = noisy_set(0.0, 1e-30)
    vc = ring.lock_vc(p, BAND, GAIN, N * p.fref_hz)
    response = analysis.loop_response(p, N, BAND, GAIN, vc)

    # Sum the squared impulse response of H over time (Parseval)
    step = 1 - response.phase_error_step(400)
    impulse = np.diff(np.concatenate(([0.0], step)))
    bandwidth = 0.5 * p.fref_hz * np.sum(impulse ** 2) - 1e4
    jitter = analysis.jitter_ps(p, N, BAND, GAIN, vc)
    assert jitter["detector"] == pytest.approx(math.sqrt(1e-30 * bandwidth) * 1e12, rel=1e-4)
    assert jitter["total"] == pytest.approx(jitter["detector"])


def test_discharge_time_of_flat_and_sloped_current():
    data = raw()
    data["detector"]["ipd_a"] = [35e-6] * 6
    assert analysis.discharge_time_s(build(data), 0.35) == pytest.approx(2e-13 * 0.35 / 35e-6, rel=1e-9)
    data["detector"]["vs_v"] = [0.0, 0.7]
    data["detector"]["ipd_a"] = [20e-6, 40e-6]
    exact = 2e-13 * math.log(40e-6 / 30e-6) / (20e-6 / 0.7)
    assert analysis.discharge_time_s(build(data), 0.35) == pytest.approx(exact, rel=1e-6)


def test_jitter_needs_noise():
    p = params.load(TT)
    with pytest.raises(ValueError, match="no noise section"):
        analysis.jitter_ps(p, N, BAND, GAIN, 0.4)


# Gain trim targets

def test_targets_of_linear_ring():
    data = raw()
    vc = np.array(data["ring"]["vc_v"])
    data["ring"]["f_hz"] = [[list(4e9 * (1 + 0.1 * (vc - 0.42))), list(4e9 * (1 + 0.4 * (vc - 0.42)))]] * 16
    data["detector"]["ipd_a"] = [35e-6] * 6
    kvco = 2 * math.pi * 6.4e6 * 2e-13 * N / (35e-6 * TREF)
    assert kvco == pytest.approx(0.919e9, rel=1e-3)
    expected = 2 * kvco / 4 * 0.42 * 128 * TREF
    assert analysis.targets(build(data), N) == (round(expected), round(expected))
    assert round(expected) == 99


def test_targets_follow_curvature():
    p = params.load(TT)
    below, above = analysis.targets(p, N)

    # Compare with the secant taken as the local slope
    band = analysis.representative_band(p, N)
    assert band == 8
    assert ring.slope(p, band, 8, 0.315) > ring.slope(p, band, 8, 0.525)
    linear = []
    for vc in (0.315, 0.525):
        ipd = np.interp(vc, p.detector.vs_v, p.detector.ipd_a)
        linear.append(2 * 2 * math.pi * 6.4e6 * 2e-13 * N / (ipd * TREF) / 4 * 0.42 * 128 * TREF)
    assert below < linear[0] - 1 and above > linear[1] + 1
    assert analysis.targets(p, N, fu_hz=3.2e6).below == pytest.approx(below / 2, abs=1)


# Edge-by-edge loop

def test_ring_stopped_until_enable():
    p = params.load(TT)
    loop = Loop(p, N)
    loop.band, loop.gain, loop.cal, loop.calsel = BAND, GAIN, 1, 0b01
    first = [loop.cycle() for _ in range(3)]
    assert all(not cycle.div4_toggles and not cycle.div_rises for cycle in first)
    loop.enable = 1
    enabled = [loop.cycle() for _ in range(20)]
    expected = ring.frequency(p, BAND, GAIN, 0.42) * TREF
    counts = [cycle.ring_cycles for cycle in enabled[2:]]
    assert abs(np.mean(counts) - expected) < 0.2
    assert all(cycle.vc == pytest.approx(0.42) for cycle in enabled)
    assert loop.bias_fraction(loop.enable_time + p.bias_settle_s) == pytest.approx(0.99)

    # Integrate the settling current by hand
    start = loop.enable_time + 20e-9
    times = np.linspace(start, start + 2e-9, 2001)
    fractions = np.array([loop.bias_fraction(time) for time in times])
    by_hand = np.sum(0.5 * (fractions[1:] + fractions[:-1]) * np.diff(times))
    assert loop._bias_time(start, start + 2e-9) == pytest.approx(by_hand, rel=1e-6)
    assert by_hand < 0.2 * 2e-9


def counted_edges(start_error, tau_s, cycles=40):
    p = params.load(TT)
    loop = Loop(p, N)
    loop.band, loop.gain, loop.cal, loop.calsel = BAND, GAIN, 1, 0b01
    loop.ring_start_error, loop.ring_settle_tau_s = start_error, tau_s
    loop.enable = 1
    counts = [loop.cycle().ring_cycles for _ in range(cycles)]
    return p, loop, counts


@pytest.mark.parametrize("start_error", [-0.4, 0.27])
def test_settling_ring_counts_its_known_deficit(start_error):
    tau = 100e-9
    p, loop, counts = counted_edges(start_error, tau)
    settled = ring.frequency(p, BAND, GAIN, 0.42)

    # Over the first 25 periods the count differs from the settled one by f * start_error * tau * (1 - exp(-span / tau))
    span = 25 * TREF - loop.enable_time
    expected = settled * (span + start_error * tau * (1 - math.exp(-span / tau)))
    assert sum(counts[:25]) == pytest.approx(expected, abs=2)
    assert abs(sum(counts[:25]) - settled * span) > 10
    assert loop.ring_settling(loop.enable_time + tau) == pytest.approx(1 + start_error / math.e)
    assert loop.ring_settling(loop.enable_time + 20 * tau) == pytest.approx(1.0, abs=1e-6)


def test_settled_ring_is_untouched_and_bad_tau_fails():
    p, loop, counts = counted_edges(0.0, 0.0)
    _, _, settled = counted_edges(0.0, 100e-9)
    assert counts == settled
    loop.ring_start_error = -0.4
    with pytest.raises(ValueError, match="ring_settle_tau_s"):
        loop.ring_settling(loop.enable_time + 1e-9)


@pytest.mark.parametrize("n, band", [(12, 4), (16, 8), (20, 11)])
def test_locks_from_phase_error_with_right_count(n, band):
    p = params.load(TT)
    vc = ring.lock_vc(p, band, GAIN, n * p.fref_hz)
    loop = Loop.from_state(p, n, band, GAIN, vc, phase_offset_s=1.8e-9)
    cycles = [loop.cycle() for _ in range(120)]
    errors = detector_errors(cycles)
    assert all(cycle.ring_cycles == n and cycle.hit for cycle in cycles[-20:])
    assert all(len(cycle.div_rises) == 1 and len(cycle.div4_toggles) == n // 2 for cycle in cycles[-20:])
    assert np.ptp(errors[-10:]) < 1e-14
    assert cycles[-1].vc == pytest.approx(vc, abs=1e-5)
    assert cycles[-1].vs == pytest.approx(analysis.lock_vs(p, vc), abs=1e-5)


@pytest.mark.parametrize("drift, sign", [(0.002, -1), (-0.002, 1)])
def test_fast_ring_lowers_vc(drift, sign):
    p = params.load(TT)
    vc, loop = lock_state(p)
    for _ in range(80):
        loop.cycle()
    settled = loop.vc
    loop.drift = drift
    cycles = [loop.cycle() for _ in range(80)]
    assert sign * (cycles[-1].vc - settled) > 0.002
    assert all(cycle.ring_cycles == N for cycle in cycles[-10:])


def test_swapped_sign_does_not_lock():
    data = raw()
    data["ring"]["f_hz"] = [[row[::-1] for row in band] for band in data["ring"]["f_hz"]]
    p = build(data)
    vc, loop = lock_state(p)
    cycles = [loop.cycle() for _ in range(200)]
    assert any(cycle.ring_cycles != N or not cycle.hit for cycle in cycles[-40:])


def test_step_matches_linear_response():
    p = params.load(TT)
    vc, loop = lock_state(p)
    cycles = []
    for index in range(140):
        if index == 80:
            loop.ref_step_s = 100e-12
        cycles.append(loop.cycle())
    errors = detector_errors(cycles)[79:]
    deviation = (errors - errors[-1]) / (errors[0] - errors[-1])
    linear = analysis.loop_response(p, N, BAND, GAIN, vc).phase_error_step(len(deviation))
    assert errors[0] - errors[-1] == pytest.approx(100e-12, rel=0.02)
    assert np.max(np.abs(deviation - linear)) < 0.01


def test_late_reference_discharges_whole_window():
    p = params.load(TT)
    vc, loop = lock_state(p)
    for _ in range(40):
        loop.cycle()
    assert loop.cycle().vs == pytest.approx(analysis.lock_vs(p, vc), abs=1e-4)

    # Move the reference past the window's close, before the transfer
    loop.ref_step_s = 1.8e-9
    cycle = loop.cycle()
    assert not cycle.hit
    assert 0.09 < cycle.vs < 0.2


@pytest.mark.parametrize("offset_v, leak_v_per_s", [(0.0, 0.0), (2e-3, -1e5), (-2e-3, 1e5)])
def test_lock_offset_from_detector(offset_v, leak_v_per_s):
    data = raw()
    data["detector"]["ipd_a"] = [35e-6] * 6
    data["filter"].update(offset_v=offset_v, leak_v_per_s=leak_v_per_s)
    p = build(data)
    vc, loop = lock_state(p)
    cycles = [loop.cycle() for _ in range(120)]

    # Discharge for the open delay plus C1 (vdd - vs) / Ipd, less the latch delay
    vs = cycles[-1].vs
    expected = 30e-12 + 2e-13 * (0.7 - vs) / 35e-6 - 20e-12
    assert detector_errors(cycles)[-1] == pytest.approx(expected, abs=0.05e-12)
    assert vs == pytest.approx(vc - (offset_v + leak_v_per_s * TREF) / 0.667, abs=3e-4)


def test_divide_ratio_follows_n():
    p = params.load(TT)
    loop = Loop(p, 16)
    loop.enable, loop.band, loop.gain, loop.cal = 1, BAND, GAIN, 1
    for _ in range(4):
        loop.cycle()
    for n in (12, 20):
        loop.n = n
        cycles = [loop.cycle() for _ in range(40)][2:]
        rings = sum(cycle.ring_cycles for cycle in cycles)
        rises = sum(len(cycle.div_rises) for cycle in cycles)
        assert abs(rises - rings / n) <= 2
    with pytest.raises(ValueError):
        loop.n = 8


@pytest.mark.parametrize("fref_hz, band, above", [(2.5e8, 8, False), (2.43e8, 7, True)])
def test_trim_to_target_gives_fu(fref_hz, band, above):
    data = raw()
    data["fref_hz"] = fref_hz
    p = build(data)
    targets = analysis.targets(p, N)
    assert analysis.representative_band(p, N) == band

    def count(code):
        return 2 * (ring.frequency(p, band, code, 0.63) - ring.frequency(p, band, code, 0.21)) / 4 * 128 / fref_hz

    # Trim the code to the target of the lock's side
    low, high = 0.0, 15.0
    for _ in range(50):
        code = 0.5 * (low + high)
        low, high = (code, high) if count(code) < targets[int(above)] else (low, code)
    vc = ring.lock_vc(p, band, code, N * fref_hz)
    assert (vc > 0.42) == above and 0.21 < vc < 0.63
    assert analysis.loop_response(p, N, band, code, vc).fu_hz == pytest.approx(6.4e6, rel=0.03)


def test_output_and_ring_current_sources_take_their_own_shaping():
    data = raw()
    data["noise"] = noise_section(current_psd=1e-10, outputs={"buffer": 1e-30})
    p = build(data)
    vc = ring.lock_vc(p, BAND, GAIN, N * p.fref_hz)
    carrier = 2 * math.pi * N * p.fref_hz

    # The buffer's timing noise passes the loop untouched at every offset
    low = analysis.jitter_ps(p, N, BAND, GAIN, vc, f_lo=1e4, f_hi=2e4)
    assert low["buffer"] == pytest.approx(math.sqrt(1e-30 * 1e4) * 1e12, rel=1e-6)
    assert low["corrector"] < 1e-60

    # The ring's current is suppressed inside the loop and free far outside it, as the ring is
    free = math.sqrt(1e-10 * 1e4) / carrier * 1e12
    assert low["ring_current"] < 0.01 * free
    high = analysis.jitter_ps(p, N, BAND, GAIN, vc, f_lo=1e8, f_hi=1.25e8)
    free = math.sqrt(1e-10 * 2.5e7) / carrier * 1e12
    assert 0.8 * free < high["ring_current"] < 1.2 * free
    assert high["total"] == pytest.approx(math.hypot(high["ring_current"], high["buffer"]))


def test_noise_section_without_output_sources_is_refused():
    data = raw()
    data["noise"] = noise_section()
    del data["noise"]["output_s2_per_hz"]
    with pytest.raises(ParameterError, match="output_s2_per_hz"):
        build(data)
