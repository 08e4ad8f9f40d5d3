"""Ring table measurement and reduction tests."""
import math
from pathlib import Path

import numpy as np
import pytest

from wenmere import ring
from wenmere.measure import WaveformError
from wenmere.spice import SimulationFailed

ROOT = Path(__file__).resolve().parent.parent

GEOMETRIC = [2.3e9 * 1.074 ** band for band in range(16)]


def table(curves, vc=(0.21, 0.63)):
    return {"vc_v": list(vc), "gain_codes": [0, 15],
            "f_hz": [[[low, high], [low * 0.98, high * 1.02]] for low, high in curves]}


# Overlap

def test_overlap_known_answer():
    # Pair 1-2 overlaps by 0.02 GHz on the wider span of 0.11 GHz
    curves = [(1.00e9, 1.10e9), (1.07e9, 1.18e9), (1.16e9, 1.26e9)]
    share, band = ring.overlap(curves)
    assert share == pytest.approx(100 * 0.02 / 0.11, rel=1e-9)
    assert band == 1


def test_overlap_finds_worst_pair_first_or_last():
    # The same two pairs, the tight one first this time
    curves = [(1.00e9, 1.10e9), (1.08e9, 1.19e9), (1.16e9, 1.27e9)]
    share, band = ring.overlap(curves)
    assert share == pytest.approx(100 * 0.02 / 0.11, rel=1e-9)
    assert band == 0
    later = [(1.00e9, 1.10e9), (1.07e9, 1.18e9), (1.16e9, 1.27e9)]
    assert ring.overlap(later) == (pytest.approx(100 * 0.02 / 0.11, rel=1e-9), 1)


def test_overlap_uses_wider_span():
    # Spans of 0.10 and 0.20 GHz with 0.05 GHz in common: 25 %, not 50 %
    share, _ = ring.overlap([(1.00e9, 1.10e9), (1.05e9, 1.25e9)])
    assert share == pytest.approx(25.0, rel=1e-9)


def test_overlap_negative_for_a_gap():
    share, _ = ring.overlap([(1.00e9, 1.10e9), (1.12e9, 1.22e9)])
    assert share == pytest.approx(-20.0, rel=1e-9)


@pytest.mark.parametrize("curves", [
    [(1.0e9, 1.1e9)],
    [(1.0e9, 1.1e9), (1.2e9, 1.1e9)],
    [(1.1e9, 1.2e9), (1.0e9, 1.15e9)],
    [(1.0e9, math.nan), (1.05e9, 1.2e9)],
])
def test_overlap_refuses_bad_curves(curves):
    with pytest.raises(ring.TableError):
        ring.overlap(curves)


# Table access

def test_band_curves_interpolates_and_picks_code():
    source = {"vc_v": [0.2, 0.4, 0.6], "gain_codes": [0, 15],
              "f_hz": [[[1.0e9, 1.1e9, 1.2e9], [0.9e9, 1.1e9, 1.3e9]]]}
    assert ring.band_curves(source, 0, 0.3, 0.6) == [(pytest.approx(1.05e9), pytest.approx(1.2e9))]
    assert ring.band_curves(source, 15, 0.2, 0.5) == [(pytest.approx(0.9e9), pytest.approx(1.2e9))]


@pytest.mark.parametrize("broken", [
    {"gain_codes": [0, 15], "f_hz": [[[1e9, 2e9], [1e9, 2e9]]]},
    {"vc_v": [0.21, 0.63], "gain_codes": [0, 15], "f_hz": [[[1e9, 2e9]]]},
    {"vc_v": [0.21, 0.63], "gain_codes": [0, 15], "f_hz": [[[1e9, 2e9], [1e9, math.inf]]]},
    {"vc_v": [0.21, 0.63], "gain_codes": [0, 15], "f_hz": [[[1e9, 2e9], [1e9, -2e9]]]},
    {"vc_v": [0.21, "x"], "gain_codes": [0, 15], "f_hz": [[[1e9, 2e9], [1e9, 2e9]]]},
    {"vc_v": [0.21, 0.63], "gain_codes": [8, 15], "f_hz": [[[1e9, 2e9], [1e9, 2e9]]]},
])
def test_band_curves_refuses_garbled_table(broken):
    with pytest.raises(ring.TableError):
        ring.band_curves(broken, 0, 0.21, 0.63)


def test_band_curves_refuses_vc_outside_table():
    with pytest.raises(ring.TableError):
        ring.band_curves(table([(1e9, 1.1e9)]), 0, 0.1, 0.63)


def test_table_from_sweep_and_missing_point():
    found = {0: {(0, 0.2): 1.0, (0, 0.6): 2.0, (15, 0.2): 3.0, (15, 0.6): 4.0}}
    assert ring.table_from(found, [0], [15, 0], [0.6, 0.2]) == {
        "vc_v": [0.2, 0.6], "gain_codes": [0, 15], "f_hz": [[[1.0, 2.0], [3.0, 4.0]]]}
    del found[0][(15, 0.6)]
    with pytest.raises(ring.TableError):
        ring.table_from(found, [0], [0, 15], [0.2, 0.6])


# Band search

@pytest.mark.parametrize("target, visited, chosen", [
    (3.0e9, [8, 4, 2, 3], 4),
    (4.0e9, [8, 4, 6, 7], 8),
    (5.0e9, [8, 12, 10, 11], 11),
    (9.0e9, [8, 12, 14, 15], 15),
    (1.0e9, [8, 4, 2, 1, 0], 0),
])
def test_search_visits_known_table(target, visited, chosen):
    assert ring.search_visits(GEOMETRIC, target) == (visited, chosen)


def test_search_max_over_divide_ratios_in_either_order():
    expected = (pytest.approx(GEOMETRIC[12]), 12)
    assert ring.search_max(GEOMETRIC) == expected
    assert ring.search_max(GEOMETRIC, divide_ratios=(20, 16, 12)) == expected
    assert ring.search_max(GEOMETRIC, divide_ratios=(12,)) == (pytest.approx(GEOMETRIC[8]), 8)


@pytest.mark.parametrize("pivot", [GEOMETRIC[:15], GEOMETRIC[:15] + [math.nan], GEOMETRIC[:15] + [0.0]])
def test_search_refuses_bad_view(pivot):
    with pytest.raises(ring.TableError):
        ring.search_visits(pivot, 4e9)


# Edge timing

def test_schedule_window_holds_two_cycles_down_to_three_quarters_of_the_guess():
    f_guess = 4.8688e9
    plan, stop = ring.schedule([(8, 0.42), (15, 0.16)], f_guess)
    for frequency in (0.75 * f_guess, 0.88 * f_guess, f_guess):
        period = 1 / frequency
        for (_, _, begin, end) in plan:
            for phase in np.linspace(0.0, period, 7, endpoint=False):
                edges = begin + phase + period * np.arange(-2, 40)
                assert ring.window_frequency(edges, begin, end) == pytest.approx(frequency, rel=1e-9)
    assert stop == pytest.approx(plan[-1][3])


def test_window_frequency_even_cycles():
    # Alternate 240 and 260 ps periods, as the divider load makes them: 4 GHz over pairs
    periods = np.tile([240e-12, 260e-12], 10)
    edges = np.concatenate([[0.0], np.cumsum(periods)])
    assert ring.window_frequency(edges, 0.0, edges[5] + 1e-12) == pytest.approx(4e9, rel=1e-9)
    assert ring.window_frequency(edges, edges[1], edges[-1]) == pytest.approx(4e9, rel=1e-9)
    with pytest.raises(WaveformError):
        ring.window_frequency(edges, 0.0, edges[1] + 1e-12)


def test_point_order_keeps_steps_short():
    assert ring.point_order([15, 0], [0.6, 0.2, 0.4]) == [(0, 0.2), (0, 0.4), (0, 0.6),
                                                          (15, 0.6), (15, 0.4), (15, 0.2)]


def test_code_bits():
    assert ring.code_bits(11) == [1, 0, 1, 1]
    for bad in (-1, 16, 2.5):
        with pytest.raises(ValueError):
            ring.code_bits(bad)


# Whole band measurement on a written waveform

PRESETS_LOG = """vlo = 2.100000e-01
vhi = 6.300000e-01
xbias.vn = 3.000000e-01
vpivot = 4.200000e-01
xbias.late = 7.000000e-01
ivco = 4.800000e-01
"""

RAW = """Title: bias presets
Plotname: Transient Analysis
No. Variables: 4
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(vlo)\tvoltage
\t2\tv(xbias.vn)\tvoltage
\t3\ti(vsupply)\tcurrent
Values:
 0\t0.0
\t0.0
\t0.0
\t0.0
 1\t2.0e-08
\t0.21
\t0.3
\t-1e-4
"""


class FakeSession:
    """Writes a sine on p1 at a fixed frequency and vc at a fixed voltage in place of an ngspice run."""

    def __init__(self, folder, frequency, vc, columns="time v(p1) v(vc)"):
        self.folder, self.frequency, self.vc, self.columns = Path(folder), frequency, vc, columns
        self.vdd, self.decks = 0.7, []
        self.header = self.folder / f"header-{id(self)}.spice"

    def includes(self):
        return []

    def run(self, name, deck):
        if name == "ring_presets":
            return PRESETS_LOG
        self.decks.append(deck)
        stop = float(next(line.split()[2] for line in deck.splitlines() if line.startswith("tran ")))
        time = np.arange(0.0, stop, 1e-12)
        p1 = 0.5 * self.vdd * (1 + np.sin(2 * np.pi * self.frequency * time))
        rows = np.column_stack([time, p1, np.full_like(time, self.vc)])
        lines = [self.columns] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
        (self.folder / f"{name}.dat").write_text("\n".join(lines) + "\n")
        return ""


def test_measure_band_reads_its_own_run(tmp_path):
    session = FakeSession(tmp_path, 3.1e9, 0.42)
    found = ring.measure_band(session, 5, [(8, 0.42), (0, 0.42)], say=lambda text: None)
    assert found == {(8, 0.42): pytest.approx(3.1e9, rel=1e-4), (0, 0.42): pytest.approx(3.1e9, rel=1e-4)}
    assert "xring vdd 0 vc vpivot ivco 0 vdd 0 vdd gain3" in session.decks[0]
    assert ".ic v(vhi)=0.63 v(vlo)=0.21 v(vpivot)=0.42 v(xbias.late)=0.7\n.ic v(xbias.vn)=0.3" in session.decks[0]


def test_presets_read_and_checked(tmp_path):
    assert ring.presets(FakeSession(tmp_path, 3e9, 0.42), say=lambda text: None) == {
        "vlo": 0.21, "vpivot": 0.42, "vhi": 0.63}
    session = FakeSession(tmp_path, 3e9, 0.42)
    session.vdd = 0.5
    with pytest.raises(SimulationFailed):
        ring.presets(session, say=lambda text: None)


def test_measure_band_refuses_wrong_vc(tmp_path):
    with pytest.raises(SimulationFailed):
        ring.measure_band(FakeSession(tmp_path, 3.1e9, 0.40), 5, [(8, 0.42)], say=lambda text: None)


def test_measure_band_refuses_missing_column(tmp_path):
    session = FakeSession(tmp_path, 3.1e9, 0.42, columns="time v(p2) v(vc)")
    with pytest.raises(WaveformError):
        ring.measure_band(session, 5, [(8, 0.42)], say=lambda text: None)


def test_measure_band_refuses_dead_ring(tmp_path):
    with pytest.raises(WaveformError):
        ring.measure_band(FakeSession(tmp_path, 0.0, 0.42), 5, [(8, 0.42)], say=lambda text: None)


def test_measure_table_refuses_bad_arguments(tmp_path):
    session = FakeSession(tmp_path, 3.1e9, 0.42)
    with pytest.raises(ValueError):
        ring.measure_table(session, [0, 0], [0, 15], [0.2, 0.6], say=lambda text: None)
    with pytest.raises(ValueError):
        ring.measure_table(session, [0], [0, 16], [0.2, 0.6], say=lambda text: None)
    with pytest.raises(ValueError):
        ring.measure_table(session, [0], [0, 15], [0.2], say=lambda text: None)


# Gain trim

def test_trim_code_follows_the_bank_law():
    # Kvco(g) = Kvco(8) (0.5 + g/16): the target at Kvco(8) is code 8, three quarters of it is code 4
    assert ring.trim_code(1.0e9, 1.0e9) == pytest.approx(8.0)
    assert ring.trim_code(1.0e9, 0.75e9) == pytest.approx(4.0)
    assert ring.trim_code(2.0e9, 0.75e9) == pytest.approx(-2.0)
    with pytest.raises(ring.TableError):
        ring.trim_code(0.0, 1e9)


def test_trim_range_known_answer():
    # Kvco/f of 0.288 /V at gain 8 on every band gives exact codes 4.14 (band 4, N = 12, target low)
    # to 4.78 (band 11, N = 20, target high)
    kvco8 = {band: 0.288 * frequency for band, frequency in enumerate(GEOMETRIC)}
    low, high, exact = ring.trim_range(GEOMETRIC, kvco8)
    assert ring.trim_bands(GEOMETRIC) == {12: 4, 16: 8, 20: 11}
    assert len(exact) == 6
    assert min(exact) == pytest.approx(16 * 0.2275 * 0.98 * 3e9 / (0.288 * GEOMETRIC[4]) - 8)
    assert max(exact) == pytest.approx(16 * 0.2275 * 1.02 * 5e9 / (0.288 * GEOMETRIC[11]) - 8)
    assert (low, high) == (4, 5)


def test_trim_range_moves_with_kvco():
    # A fast corner with 1.3 times the Kvco ends on lower codes, a slow one with 0.8 times on higher
    fast = {band: 1.3 * 0.288 * frequency for band, frequency in enumerate(GEOMETRIC)}
    slow = {band: 0.8 * 0.288 * frequency for band, frequency in enumerate(GEOMETRIC)}
    assert ring.trim_range(GEOMETRIC, fast)[:2] == (1, 2)
    assert ring.trim_range(GEOMETRIC, slow)[:2] == (7, 8)


def test_trim_range_clips_and_needs_kept_bands():
    tiny = {band: 0.01 * frequency for band, frequency in enumerate(GEOMETRIC)}
    assert ring.trim_range(GEOMETRIC, tiny)[:2] == (15, 15)
    with pytest.raises(ring.TableError):
        ring.trim_range(GEOMETRIC, {4: 1e9, 8: 1e9})


def test_divider_included_only_when_missing(tmp_path):
    session = FakeSession(tmp_path, 3.1e9, 0.42)
    session.netlist = tmp_path / "cells.spice"
    session.netlist.write_text(".subckt ring a b\n.ends ring\n")
    assert ring.load_includes(session)[-1].endswith("analog/divider.sp")
    session.netlist.write_text(".subckt divider_tspc vdd vss clk out\n.ends divider_tspc\n")
    assert ring.load_includes(session) == []


class StallingSession(FakeSession):
    """Fails its first runs with the given message, then writes the waveform."""

    def __init__(self, folder, failures, message):
        super().__init__(folder, 3.1e9, 0.42)
        self.failures, self.message = failures, message

    def run(self, name, deck):
        if self.failures and name != "ring_presets":
            self.failures -= 1
            self.decks.append(deck)
            raise SimulationFailed(self.message)
        return super().run(name, deck)


def steps(deck):
    return float(next(line.split()[4] for line in deck.splitlines() if line.startswith("tran ")))


def test_measure_band_retries_with_shorter_steps(tmp_path):
    session = StallingSession(tmp_path, 2, "ngspice run x failed (exit 1, Timestep too small)")
    found = ring.measure_band(session, 5, [(8, 0.42)], say=lambda text: None)
    assert found[(8, 0.42)] == pytest.approx(3.1e9, rel=1e-4)
    first, second, third = (steps(deck) for deck in session.decks)
    assert second == pytest.approx(first / 1.5) and third == pytest.approx(first / 2.25)


def test_measure_band_gives_up_after_its_retries(tmp_path):
    with pytest.raises(SimulationFailed):
        ring.measure_band(StallingSession(tmp_path, 3, "Timestep too small"), 5, [(8, 0.42)], say=lambda text: None)
    other = StallingSession(tmp_path, 1, "ngspice run x failed (exit 1, no such vector)")
    with pytest.raises(SimulationFailed):
        ring.measure_band(other, 5, [(8, 0.42)], say=lambda text: None)
    assert len(other.decks) == 1


def test_last_values_of_raw_file(tmp_path):
    (tmp_path / "run.raw").write_text(RAW)
    assert ring.last_values(tmp_path / "run.raw") == {"vlo": 0.21, "xbias.vn": 0.3}
    (tmp_path / "cut.raw").write_text(RAW.split("Values:")[0])
    with pytest.raises(SimulationFailed):
        ring.last_values(tmp_path / "cut.raw")
    with pytest.raises(SimulationFailed):
        ring.last_values(tmp_path / "missing.raw")


class NoOperatingPoint(FakeSession):
    """Fails the operating point and writes a start-up raw file with the presets at its end."""

    def run(self, name, deck):
        if name == "ring_presets":
            raise SimulationFailed("ngspice run ring_presets failed (exit 1, Error)")
        if name == "ring_presets_startup":
            (self.folder / "ring_presets_startup.raw").write_text(
                RAW.replace("No. Variables: 4", "No. Variables: 5").replace(
                    "\t3\ti(vsupply)\tcurrent", "\t3\tv(vpivot)\tvoltage\n\t4\tv(vhi)\tvoltage").replace(
                    "\t0.0\n\t0.0\n\t0.0\n", "\t0.0\n\t0.0\n\t0.0\n\t0.0\n").replace("\t-1e-4", "\t0.42\n\t0.63"))
            return ""
        return super().run(name, deck)


def test_presets_fall_back_to_a_start_up(tmp_path):
    found = ring.presets(NoOperatingPoint(tmp_path, 3e9, 0.42), say=lambda text: None)
    assert found == {"vlo": 0.21, "vpivot": 0.42, "vhi": 0.63}


def test_band_deck_starts_from_a_small_imbalance(tmp_path):
    session = FakeSession(tmp_path, 3.1e9, 0.42)
    ring.measure_band(session, 5, [(8, 0.42)], say=lambda text: None)
    deck = session.decks[0].lower()
    assert ".ic v(xring.rp1)=1m\n" in deck
    assert "ikick" not in deck and "pulse(0 200u" not in deck


# Start-up mode

VDD = 0.7
OMEGA = 2 * np.pi * 4e9
TIME = np.arange(0.0, 5e-9, 1e-12)


def differential(ripple=0.049):
    common = 0.5 * VDD + ripple * np.sin(2 * OMEGA * TIME)
    return common + 0.5 * VDD * np.sin(OMEGA * TIME), common - 0.5 * VDD * np.sin(OMEGA * TIME)


def test_start_mode_differential_known_answer():
    # p - n swings 2 vdd; (p + n)/2 carries 49 mV either way, 0.14 of vdd peak to peak
    p, n = differential()
    found = ring.start_mode(TIME, p, n, VDD, 3e-9)
    assert found["mode"] == "differential"
    assert found["frequency"] == pytest.approx(4e9, rel=1e-4)
    assert found["diff_swing"] == pytest.approx(2.0, rel=1e-3)
    assert found["cm_ripple"] == pytest.approx(0.14, rel=1e-3)


def test_start_mode_in_phase_known_answer():
    p = 0.5 * VDD * (1 + np.sin(OMEGA * TIME))
    found = ring.start_mode(TIME, p, p.copy(), VDD, 3e-9)
    assert found["mode"] == "in_phase"
    assert found["frequency"] == pytest.approx(4e9, rel=1e-4)
    assert found["diff_swing"] == pytest.approx(0.0, abs=1e-9)
    assert found["cm_ripple"] == pytest.approx(1.0, rel=1e-3)


def test_start_mode_sides_60_degrees_apart_are_not_differential():
    # p - n swings 2 sin(30 deg) = 1.0 of vdd, short of 1.5
    p = 0.5 * VDD * (1 + np.sin(OMEGA * TIME))
    n = 0.5 * VDD * (1 + np.sin(OMEGA * TIME - np.pi / 3))
    found = ring.start_mode(TIME, p, n, VDD, 3e-9)
    assert found["diff_swing"] == pytest.approx(1.0, rel=1e-3)
    assert found["mode"] == "in_phase"


@pytest.mark.parametrize("p_level, n_level", [(0.45, 0.45), (0.7, 0.0), (0.0, 0.7)])
def test_start_mode_stalled_or_latched(p_level, n_level):
    wobble = 1e-3 * np.sin(OMEGA * TIME)
    found = ring.start_mode(TIME, p_level + wobble, n_level - wobble, VDD, 3e-9)
    assert found["mode"] == "stalled"
    assert found["frequency"] == 0.0
    assert found["diff_swing"] < 0.01


def test_start_mode_judges_only_its_window():
    # In phase up to 2 ns, differential after it
    p, n = differential(ripple=0.0)
    early = TIME < 2e-9
    n[early] = p[early]
    assert ring.start_mode(TIME, p, n, VDD, 2.5e-9)["mode"] == "differential"
    assert ring.start_mode(TIME, p, n, VDD, 0.0)["mode"] == "in_phase"


@pytest.mark.parametrize("change", ["nan", "short", "vdd", "window", "time"])
def test_start_mode_refuses_garbled_input(change):
    p, n = differential()
    time, vdd, start = TIME.copy(), VDD, 3e-9
    if change == "nan":
        p[100] = np.nan
    elif change == "short":
        n = n[:-1]
    elif change == "vdd":
        vdd = 0.0
    elif change == "window":
        start = 6e-9
    else:
        time[10] = time[9]
    with pytest.raises(WaveformError):
        ring.start_mode(time, p, n, vdd, start)


def start_waves(modes):
    waves = {"time": TIME}
    for (p_name, n_name), mode in zip(ring.STAGES, modes):
        p, n = differential()
        if mode != "differential":
            p = 0.5 * VDD * (1 + np.sin(OMEGA * TIME))
            n = p.copy()
        waves[f"v({p_name})"], waves[f"v({n_name})"] = p, n
    return waves


def test_start_run_needs_every_stage_differential():
    assert ring.start_run(start_waves(["differential"] * 3), VDD, 3e-9)["mode"] == "differential"
    found = ring.start_run(start_waves(["differential", "in_phase", "differential"]), VDD, 3e-9)
    assert found["mode"] == "in_phase"
    assert found["diff_swing"] == pytest.approx(0.0, abs=1e-9)
    assert found["cm_ripple"] == pytest.approx(1.0, rel=1e-3)


def test_start_run_refuses_missing_phase():
    waves = start_waves(["differential"] * 3)
    del waves["v(n2)"]
    with pytest.raises(WaveformError):
        ring.start_run(waves, VDD, 3e-9)


def run_result(mode, frequency, diff_swing, cm_ripple):
    return {"mode": mode, "frequency": frequency, "diff_swing": diff_swing, "cm_ripple": cm_ripple}


def test_start_summary_counts_and_worsts_in_either_order():
    runs = {1: run_result("differential", 3.8e9, 1.98, 0.14), 2: run_result("in_phase", 4.4e9, 0.02, 0.95),
            3: run_result("stalled", 0.0, 0.01, 0.02), 4: run_result("differential", 3.7e9, 1.96, 0.16)}
    for order in (list(runs), list(runs)[::-1]):
        summary = ring.start_summary({seed: runs[seed] for seed in order})
        assert summary == {"seeds": 4, "in_phase": 2, "diff_swing_min": 0.01, "cm_ripple_max": 0.95,
                           "f_min": 3.7e9, "f_max": 4.4e9}
    good = {seed: runs[seed] for seed in (1, 4)}
    assert ring.start_summary(good)["in_phase"] == 0
    assert ring.start_summary(good)["diff_swing_min"] == 1.96
    assert ring.start_summary(good)["cm_ripple_max"] == 0.16


@pytest.mark.parametrize("broken", [{}, {1: run_result("spinning", 3.8e9, 1.98, 0.14)},
                                    {1: run_result("differential", math.nan, 1.98, 0.14)},
                                    {1: {"mode": "differential", "frequency": 3.8e9, "diff_swing": 1.98}}])
def test_start_summary_refuses_garbled_runs(broken):
    with pytest.raises(ring.TableError):
        ring.start_summary(broken)


# Start-up runs on a written waveform

GAIN_NETLIST = """.subckt bias vdd vss en ref ipd ivco vlo vpivot vhi
Nb ipd ipd vss vss nmos_lvt l=40n nfin=16
.ends bias
.subckt ring vdd vss vc vpivot ivco band3 band2 band1 band0 gain3 gain2 gain1 gain0 p1 p2 p3 n1 n2 n3 en ref
Nnp1 rp2 rp1 vbot vss nmos_lvt l=20n nfin=192 $ stage
xgain3 vdd vss vc vpivot dn bn gain3 ring_gain weight=8
xgain0 vdd vss vc vpivot dn bn gain0 ring_gain weight=1
.ends ring
.subckt ring_gain vdd vss vc vpivot dn bn bit weight=1
Nfollow vdd gate src vss nmos_lvt l=20n nfin={64*weight} $ 64 fins a weight
Ntail src bn vss vss nmos_lvt l=40n nfin={8*weight}
Nbitn bitb bit vss vss nmos_lvt l=20n nfin=1
Rgain src dn {190k*rscale/weight}
.ends ring_gain
.subckt divider_tspc vdd vss clk out
Nd out clk vss vss nmos_lvt l=20n nfin=2
.ends divider_tspc
"""


def test_gain_units_apart_fixes_fin_counts():
    text, names = ring.gain_units_apart(GAIN_NETLIST)
    assert names == ["ring_gain_xgain3", "ring_gain_xgain0"]
    assert "xgain3 vdd vss vc vpivot dn bn gain3 ring_gain_xgain3\n" in text
    assert ".subckt ring_gain_xgain3 vdd vss vc vpivot dn bn bit weight=8\n" in text
    eight = text.split(".subckt ring_gain_xgain3")[1].split(".ends")[0]
    one = text.split(".subckt ring_gain_xgain0")[1].split(".ends")[0]
    assert "nfin=512 $ 64 fins a weight" in eight and "nfin=64\n" in eight
    assert "nfin=64 $ 64 fins a weight" in one and "nfin=8\n" in one
    assert "{190k*rscale/weight}" in eight


def test_gain_units_apart_refuses_what_it_cannot_read():
    with pytest.raises(SimulationFailed):
        ring.gain_units_apart(GAIN_NETLIST.replace(".subckt ring_gain ", ".subckt other_gain "))
    with pytest.raises(SimulationFailed):
        ring.gain_units_apart(GAIN_NETLIST.replace("{8*weight}", "{8*weight+1}"))
    with pytest.raises(SimulationFailed):
        ring.gain_units_apart(GAIN_NETLIST.replace("ring_gain weight=8", "other weight=8").replace(
            "ring_gain weight=1", "other weight=1"))


class StartSession(FakeSession):
    """Writes the six phases of a ring resting in the given mode in place of a start-up run."""

    def __init__(self, folder, modes, stop_early=False):
        super().__init__(folder, 4e9, 0.42)
        self.modes, self.stop_early = modes, stop_early
        self.netlist = self.folder / "cells.spice"
        self.netlist.write_text(GAIN_NETLIST)

    def includes(self, netlist=None):
        return [f".include {netlist or self.netlist}"]

    def run(self, name, deck):
        self.decks.append(deck)
        waves = start_waves(self.modes.pop(0))
        stop = ring.START_STOP_S * (0.5 if self.stop_early else 1.0)
        keep = np.arange(0.0, stop, 1e-12).size
        columns = ["time"] + [f"v({phase})" for stage in ring.STAGES for phase in stage]
        rows = np.column_stack([waves[column][:keep] for column in columns])
        lines = [" ".join(columns)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
        (self.folder / f"{name}.dat").write_text("\n".join(lines) + "\n")
        return ""


def test_measure_start_runs_each_seed_on_its_own_mismatch(tmp_path):
    modes = [["differential"] * 3, ["differential", "differential", "in_phase"]]
    session = StartSession(tmp_path, [list(mode) for mode in modes])
    runs = ring.measure_start(session, 0.42, 4e9, seeds=(3, 5), say=lambda text: None)
    assert [runs[3]["mode"], runs[5]["mode"]] == ["differential", "in_phase"]
    assert runs[3]["frequency"] == pytest.approx(4e9, rel=1e-4)
    deck = session.decks[0]
    assert ".ic v(xring.rp1)=1m" in deck and "uic" in deck and "pulse(0 200u" not in deck
    assert "xring vdd 0 vc vpivot ivco vdd 0 0 0 vdd 0 0 0 p1 p2 p3 n1 n2 n3 vdd ref ring" in deck
    assert "vvc vcsource 0 0.42" in deck
    first = (tmp_path / "start_seed3.spice").read_text()
    assert first != (tmp_path / "start_seed5.spice").read_text()
    # One bias device, one ring device and three in each of the two gain units; the divider's is left
    assert first.count("delvtrand=") == 8
    assert "Nd out clk vss vss nmos_lvt l=20n nfin=2\n" in first


def test_measure_start_refuses_a_short_run(tmp_path):
    session = StartSession(tmp_path, [["differential"] * 3], stop_early=True)
    with pytest.raises(SimulationFailed):
        ring.measure_start(session, 0.42, 4e9, seeds=(1,), say=lambda text: None)


def test_in_name_order_gives_one_draw_for_either_cell_order():
    parts = GAIN_NETLIST.split(".subckt ")
    shuffled = "".join(".subckt " + part for part in parts[:0:-1])
    assert ring.in_name_order(shuffled) == ring.in_name_order(GAIN_NETLIST)
    names = [line.split()[1] for line in ring.in_name_order(GAIN_NETLIST).splitlines() if line.startswith(".subckt")]
    assert names == ["bias", "divider_tspc", "ring", "ring_gain"]
    for broken in (GAIN_NETLIST.replace(".ends ring_gain\n", ""), GAIN_NETLIST + GAIN_NETLIST,
                   GAIN_NETLIST + ".ends stray\n"):
        with pytest.raises(SimulationFailed):
            ring.in_name_order(broken)


# Reference settling

def test_settling_known_answer():
    time = np.arange(0.0, 800e-9, 1e-10)
    current = 190e-6 * (1 - np.exp(-np.clip(time - 4e-9, 0, None) / 50e-9))
    final, settle = ring.settling(time, current, 4e-9)
    assert final == pytest.approx(190e-6, rel=1e-4)
    # exp(-t/50 ns) falls below 1e-3 after 345 ns, and the cycle mean lags it by about 2 ns
    assert 340e-9 < settle < 360e-9


def test_settling_refuses_a_run_that_has_not_settled():
    time = np.arange(0.0, 400e-9, 1e-10)
    with pytest.raises(WaveformError):
        ring.settling(time, 190e-6 * time / time[-1], 4e-9)
    with pytest.raises(WaveformError):
        ring.settling(time[:100], 190e-6 * np.ones(100), 4e-9)


def test_reference_start_skips_cells_without_a_reference(tmp_path):
    session = FakeSession(tmp_path, 3.1e9, 0.42)
    assert ring.reference_start(session) == []
    session.netlist = tmp_path / "cells.spice"
    session.netlist.write_text(GAIN_NETLIST)
    assert ring.reference_start(session) == []


def test_reference_nodes_and_levels_fail_without_the_cell(tmp_path):
    session = FakeSession(tmp_path, 3.1e9, 0.42)
    with pytest.raises(SimulationFailed, match="names no cells"):
        ring.reference_nodes(session)
    session.netlist = tmp_path / "missing.spice"
    for call in (ring.reference_nodes, ring.reference_start, ring.reference_levels):
        with pytest.raises(SimulationFailed, match="cannot be read"):
            call(session)
    session.netlist = tmp_path / "cells.spice"
    session.netlist.write_text(GAIN_NETLIST)
    with pytest.raises(SimulationFailed, match="no subcircuit ring_reference"):
        ring.reference_nodes(session)
    with pytest.raises(SimulationFailed, match="no ring_reference"):
        ring.reference_levels(session)

    # A ring that places the reference needs its cell
    session.netlist.write_text(GAIN_NETLIST.replace(".ends ring\n", "xreference vdd vss en ref dn bn ring_reference\n"
                                                                     ".ends ring\n"))
    assert ring.places_reference(session)
    with pytest.raises(SimulationFailed, match="no subcircuit ring_reference"):
        ring.reference_start(session)


def test_reference_nodes_of_the_project_cells(tmp_path):
    session = FakeSession(tmp_path, 3.1e9, 0.42)
    session.netlist = ROOT / "analog" / "ring.sp"
    nodes = ring.reference_nodes(session)
    assert nodes[:2] == ["enb", "refb"] and "x" in nodes and "vgate" in nodes and "dn" not in nodes
    assert ring.places_reference(session)


class ReferenceSession(FakeSession):
    """Answers the reference's settling run with a written branch current and its end levels."""

    def run(self, name, deck):
        if name != "reference_settling":
            return super().run(name, deck)
        self.decks.append(deck)
        time = np.arange(0.0, ring.REFERENCE_STOP_S, 1e-9)
        current = 190e-6 * (1 - np.exp(-np.clip(time - ring.REFERENCE_DELAY_S, 0, None) / 60e-9))
        lines = ["time i(vbranch)"] + [f"{a:.9e} {b:.9e}" for a, b in zip(time, current)]
        (self.folder / "reference_settling.dat").write_text("\n".join(lines) + "\n")
        return "reference dn = 3.1E-01\nreference x = 3.3E-01\nreference vgate = 2.0E-01\n"


def test_reference_start_keeps_the_end_of_its_run(tmp_path):
    session = ReferenceSession(tmp_path, 3.1e9, 0.42)
    session.netlist = tmp_path / "cells.spice"
    session.netlist.write_text(GAIN_NETLIST + ".subckt ring_reference vdd vss en ref dn bn\n"
                               "Npref x vgate vdd vdd pmos_lvt l=160n nfin=96\n"
                               "Cfilter vgate vdd 40p\n.ends ring_reference\n")
    session.includes = lambda netlist=None: []
    (tmp_path / "ring_presets.log").write_text(PRESETS_LOG)
    lines = ring.reference_start(session)
    assert lines == [".ic v(vdd)=0.7 v(xring.dn)=0.31 v(xring.xreference.x)=0.33 v(xring.xreference.vgate)=0.2"]
    assert "xreference vdd 0 en ref dn bn ring_reference" in session.decks[0]
    figures = ring.reference_figures(session)
    assert figures["current"] == pytest.approx(190e-6, rel=1e-4)
    assert 400e-9 < figures["settle"] < 430e-9
    assert ring.reference_start(session) == lines and len(session.decks) == 1
