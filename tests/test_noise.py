"""Noise reduction tests."""
import json
import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from model import params
from wenmere import noise
from wenmere.noise import NoiseError

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 250e-12
CHARGE = 2e-15
K_BOLTZMANN = 1.380649e-23


def gamma_function(x):
    """Gamma/q_max in 1/C with a known dc of 1e12 and a known rms."""
    return 1e12 + 5e12 * np.cos(2 * np.pi * x) + 2e12 * np.sin(4 * np.pi * x)


GAMMA_DC = 1e12
GAMMA_RMS = math.sqrt(1e24 + 25e24 / 2 + 4e24 / 2)


def kicked_run(kicks=24, gap=5, overshoot=0.0, ratio=0.5):
    """Reference and kicked edges of a ring whose kicks follow gamma_function.

    Each kick's offset settles geometrically: the j-th edge after it carries overshoot * ratio^j of
    its shift on top.
    """
    reference = 1e-9 + PERIOD * np.arange(kicks * gap + 8)
    times = np.array([reference[2 + index * gap] + PERIOD * (index + 0.5) / kicks for index in range(kicks)])
    kicked = reference.copy()
    final = np.zeros_like(reference)
    for kick in times:
        before = reference < kick
        phase = ((kick - reference[before][-1] - final[before][-1]) / PERIOD) % 1.0
        shift = -gamma_function(phase) * CHARGE * PERIOD / (2 * np.pi)
        later = ~before
        final[later] += shift
        kicked[later] += shift * (1 + overshoot * ratio ** np.arange(np.count_nonzero(later)))
    return times, kicked, reference


# Impulse sensitivity

def test_isf_from_kicks_recovers_a_known_isf():
    times, kicked, reference = kicked_run(overshoot=0.6, ratio=0.5)
    phases, gamma, ratio = noise.isf_from_kicks(times, kicked, reference, PERIOD, CHARGE)
    assert len(phases) == 24
    assert ratio == pytest.approx(0.5, rel=1e-6)
    np.testing.assert_allclose(gamma, gamma_function(phases), rtol=1e-6, atol=1e6)
    np.testing.assert_allclose(np.sort(phases), (np.arange(24) + 0.5) / 24, atol=0.02)

    # Settled at once, the offsets need no extension
    phases, gamma, ratio = noise.isf_from_kicks(*kicked_run(), PERIOD, CHARGE)
    assert ratio == 0.0
    np.testing.assert_allclose(gamma, gamma_function(phases), rtol=1e-6, atol=1e6)


def test_isf_from_kicks_sign_and_scale():
    # An edge brought 0.1 ps earlier by 2 fC at a 250 ps period gives Gamma/q_max = 2 pi 0.1/250 / 2 fC
    reference = PERIOD * np.arange(12)
    kicked = reference.copy()
    kicked[5:] -= 0.1e-12
    phases, gamma, _ = noise.isf_from_kicks([reference[4] + 0.25 * PERIOD], kicked, reference, PERIOD, CHARGE)
    assert phases[0] == pytest.approx(0.25)
    assert gamma[0] == pytest.approx(2 * math.pi * 0.1 / 250 / 2e-15, rel=1e-9)
    assert gamma[0] > 0
    _, later, _ = noise.isf_from_kicks([reference[4] + 0.25 * PERIOD], 2 * reference - kicked, reference, PERIOD, CHARGE)
    assert later[0] == pytest.approx(-gamma[0])


def test_isf_moments_of_a_known_isf():
    phases = (np.arange(48) + 0.5) / 48
    dc, rms = noise.isf_moments(phases, gamma_function(phases))
    assert dc == pytest.approx(GAMMA_DC, rel=2e-2)
    assert rms == pytest.approx(GAMMA_RMS, rel=2e-2)
    doubled = noise.isf_moments(phases, 2 * gamma_function(phases))
    assert doubled[1] == pytest.approx(2 * rms)


def test_isf_input_refused():
    times, kicked, reference = kicked_run()
    with pytest.raises(NoiseError):
        noise.isf_from_kicks(times, kicked[:-1], reference, PERIOD, CHARGE)
    with pytest.raises(NoiseError):
        noise.isf_from_kicks(times, kicked, reference, PERIOD, 0.0)
    garbled = kicked.copy()
    garbled[7] = np.nan
    with pytest.raises(NoiseError):
        noise.isf_from_kicks(times, garbled, reference, PERIOD, CHARGE)
    with pytest.raises(NoiseError):
        noise.isf_from_kicks(times[::-1], kicked, reference, PERIOD, CHARGE)
    with pytest.raises(NoiseError):
        noise.periodic([0.1, 1.2], [1.0, 2.0], [0.5])
    with pytest.raises(NoiseError):
        noise.periodic([0.1, 0.2], [1.0], [0.5])


# Ring phase noise

def spectra(points, white, flicker):
    freq = np.geomspace(1e3, 1e10, 71)
    low = np.array([[flicker / freq] * points])
    return freq, np.array([[white] * points]), low


def test_ring_phase_noise_white_and_flicker():
    points = 12
    fractions = np.arange(points) / points
    gamma = np.array([1e12 + 5e12 * np.cos(2 * np.pi * fractions)])
    freq, white, low = spectra(points, 1e-23, 1e-17)
    out = np.array([1e4, 1e6, 1e8])
    s_phi = noise.ring_phase_noise(freq, gamma, white, low, out)
    expected = ((1e24 + 25e24 / 2) * 1e-23 + 1e24 * 1e-17 / out) / (2 * np.pi * out) ** 2
    np.testing.assert_allclose(s_phi, expected, rtol=1e-6)

    # Check that two independent nodes add
    twice = noise.ring_phase_noise(freq, np.vstack([gamma, gamma]), np.vstack([white, white]),
                                   np.vstack([low, low]), out)
    np.testing.assert_allclose(twice, 2 * expected, rtol=1e-6)


def test_ring_flicker_follows_the_sign_of_gamma():
    points = 12
    gamma = np.array([[2e12] * 6 + [-2e12] * 6])
    freq, white, low = spectra(points, 0.0, 1e-17)
    out = np.array([1e5])
    even = noise.ring_phase_noise(freq, gamma, white, low, out)
    assert even[0] == pytest.approx(0.0, abs=1e-30)

    # Noise only where Gamma is positive leaves half of Gamma as the effective dc
    low[0, 6:] = 0.0
    half = noise.ring_phase_noise(freq, gamma, white, low, out)
    assert half[0] == pytest.approx((1e12) ** 2 * 1e-17 / 1e5 / (2 * np.pi * 1e5) ** 2, rel=1e-6)


def test_ring_phase_noise_refuses_bad_shapes():
    freq, white, low = spectra(12, 1e-23, 1e-17)
    with pytest.raises(NoiseError):
        noise.ring_phase_noise(freq, np.ones((1, 11)), white, low, [1e6])
    with pytest.raises(NoiseError):
        noise.ring_phase_noise(freq, np.ones((1, 12)), -white, low, [1e6])
    with pytest.raises(NoiseError):
        noise.ring_phase_noise(freq[::-1], np.ones((1, 12)), white, low, [1e6])


# Timing referral

def test_discharge_time_psd_white_and_flicker():
    freq = np.geomspace(1e3, 1e10, 71)
    white, flicker, current, duration = 1e-24, 1e-19, 35e-6, 0.8e-9
    psd = noise.discharge_time_psd(freq, white + flicker / freq, current, duration)
    expected = flicker / freq * (duration / current) ** 2 + white * duration / (current ** 2 * 250e6)
    np.testing.assert_allclose(psd, expected, rtol=1e-3)
    with pytest.raises(NoiseError):
        noise.discharge_time_psd(freq, white + 0 * freq, current, 5e-9)
    with pytest.raises(NoiseError):
        noise.discharge_time_psd(freq, white + 0 * freq, -current, duration)


def test_ktc_time_psd():
    c1, c2, ipd, temp = 200e-15, 100e-15, 35e-6, 300.0
    variance = K_BOLTZMANN * temp * (c1 + c1 * (c1 + c2) / c2) / ipd ** 2
    assert noise.ktc_time_psd(temp, c1, c2, ipd) == pytest.approx(2 * variance / 250e6, rel=1e-12)
    assert noise.ktc_time_psd(temp, c1, c2, 2 * ipd) == pytest.approx(variance / 2 / 250e6, rel=1e-12)
    with pytest.raises(NoiseError):
        noise.ktc_time_psd(temp, c1, c2, 0.0)


# Spectra from ngspice and the finished section

def test_read_spectrum_squares_ngspice_density():
    freq, psd = noise.read_spectrum(CASES / "noise_spectrum.dat")
    assert freq[0] == pytest.approx(1e3)
    assert np.all(np.diff(freq) > 0)
    assert freq[-1] == pytest.approx(1e10)
    assert psd[-1] == pytest.approx(5.09094258e-12 ** 2, rel=1e-6)
    assert psd[0] > 10 * psd[-1]


@pytest.mark.parametrize("name", ["noise_missing.dat", "noise_garbled.dat"])
def test_read_spectrum_refuses_bad_files(name):
    with pytest.raises(NoiseError):
        noise.read_spectrum(CASES / name)


def made_section(ring=0.0, ring_current=0.0, inputs=0.0, outputs=0.0, **levels):
    """A noise section with flat spectra, every source at its group's level unless named."""
    freq = noise.OUTPUT_FREQ_HZ
    flat = lambda level: np.full(freq.size, float(level))  # noqa: E731
    made_inputs = {name: flat(levels.get(name, inputs)) for name in noise.INPUT_SOURCES}
    made_outputs = {name: flat(levels.get(name, outputs)) for name in noise.OUTPUT_SOURCES}
    return noise.section(freq, flat(ring), made_inputs, flat(ring_current), made_outputs)


def test_section_is_a_valid_noise_section():
    freq = noise.OUTPUT_FREQ_HZ
    made = made_section(ring=1e-12, inputs=1e-30, outputs=2e-30)
    assert made["note"] == noise.NOTE
    assert set(made["input_s2_per_hz"]) == set(noise.INPUT_SOURCES)
    assert set(made["output_s2_per_hz"]) == {"buffer", "corrector"}
    data = json.loads((CASES / "params_tt.json").read_text())
    data["noise"] = made
    loaded = params.from_dict(data, "test set")
    np.testing.assert_allclose(loaded.noise.input_s2_per_hz["filter"], 1e-30)

    # Refuse a missing source, a short table and a short axis
    inputs = {name: np.full(freq.size, 1e-30) for name in noise.INPUT_SOURCES}
    outputs = {name: np.full(freq.size, 1e-30) for name in noise.OUTPUT_SOURCES}
    ring = 1e-10 / freq ** 2
    with pytest.raises(NoiseError, match="latch"):
        noise.section(freq, ring, {key: value for key, value in inputs.items() if key != "latch"}, ring, outputs)
    with pytest.raises(NoiseError, match="corrector"):
        noise.section(freq, ring, inputs, ring, {"buffer": outputs["buffer"]})
    with pytest.raises(NoiseError):
        noise.section(freq, ring, inputs, ring[:-1], outputs)
    with pytest.raises(NoiseError):
        noise.section(freq, ring[:-1], inputs, ring, outputs)
    with pytest.raises(NoiseError):
        noise.section(freq[:-2], ring[:-2], {key: value[:-2] for key, value in inputs.items()}, ring[:-2],
                      {key: value[:-2] for key, value in outputs.items()})


def test_measure_refuses_bad_lock_points():
    session = SimpleNamespace(vdd=0.7)
    presets = {"vlo": 0.21, "vpivot": 0.42, "vhi": 0.63}
    with pytest.raises(NoiseError):
        noise.measure(session, presets, {}, 16, 16, 7, 0.6)
    with pytest.raises(NoiseError):
        noise.measure(session, presets, {}, 15, 7, 7, 0.6)
    with pytest.raises(NoiseError):
        noise.measure(session, presets, {}, 16, 7, 7, 0.75)
    with pytest.raises(NoiseError):
        noise.measure(session, {"vlo": 0.21, "vhi": 0.63}, {}, 16, 7, 7, 0.6)


# Held nodes

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture
def decks(tmp_path):
    """Decks on the project's own cells, with a bias state that gives every node a level of its own."""
    from wenmere.blocks import internal_nodes
    text = "".join(path.read_text() + "\n" for path in sorted((ROOT / "analog").glob("*.sp")) if path.name != "pll.sp")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    header = tmp_path / "header.spice"
    header.write_text(".temp 25\n.param vdd=0.7\n")
    session = SimpleNamespace(netlist=netlist, header=header, corner="tt", vdd=0.7, folder=tmp_path,
                              includes=lambda netlist=None: [f".include {header}", f".include {netlist}"])
    nodes = ([f"xbias.{node}" for node in internal_nodes(text, "bias")] + list(noise.BIAS_PORTS)
             + [f"xpd.{node}" for node in internal_nodes(text, "pd") if node != "q"] + ["hit"])
    state = {node: 0.001 * (index + 1) for index, node in enumerate(nodes)}
    return session, noise.Decks(session, 16, 9, 5, 0.38, state)


def test_held_state_keeps_the_asked_nodes_in_order():
    state = {"b": 0.2, "a": 0.1, "spare": 0.5}
    assert list(noise.held_state(state, ["a", "b"]).items()) == [("a", 0.1), ("b", 0.2)]


@pytest.mark.parametrize("state", [{"a": 0.1}, {"a": 0.1, "b": "0.2"}, {"a": 0.1, "b": float("nan")}, [0.1, 0.2],
                                   None])
def test_held_state_refuses_missing_and_garbled_levels(state):
    with pytest.raises(NoiseError):
        noise.held_state(state, ["a", "b"])


def test_node_lines_four_a_line():
    lines = noise.node_lines(".ic", {f"n{index}": index / 10 for index in range(6)})
    assert lines == [".ic v(n0)=0 v(n1)=0.1 v(n2)=0.2 v(n3)=0.3", ".ic v(n4)=0.4 v(n5)=0.5"]


def test_settling_deck_holds_every_quiet_node_without_uic(decks):
    _, probe = decks
    deck, nodes = probe.settle()
    held = dict(pair.split("=") for line in deck.splitlines() if line.startswith(".ic ") for pair in line.split()[1:])
    assert set(held) == {f"v({node})" for node in probe.bias_nodes + probe.detector_nodes}
    assert held["v(xbias.x)"] == f"{probe.state['xbias.x']:.6g}"
    assert "uic" not in deck and "method=gear" in deck and "method=trap" not in deck
    assert nodes == probe.bias_nodes + probe.detector_nodes
    assert f"find v({nodes[-1]})" in deck
    assert "xbias.x" in probe.bias_nodes and "xpd.q" not in probe.detector_nodes


def test_decks_refuse_a_state_without_a_node(decks):
    session, probe = decks
    state = dict(probe.state)
    del state["xbias.vgate"]
    with pytest.raises(NoiseError, match="xbias.vgate"):
        noise.Decks(session, 16, 9, 5, 0.38, state)


def test_decks_start_from_the_settled_state(decks):
    _, probe = decks
    with pytest.raises(noise.SimulationFailed):
        probe.transient("ring_reference", 10e-9)
    probe.settled = {node: level + 0.5 for node, level in probe.state.items()}
    quiet = probe.quiet()
    assert "xbias.x" in quiet and "ipd" in quiet and "vpivot" not in quiet and "xpd.tail" not in quiet
    kept = probe.keeping()
    assert list(kept) == probe.bias_nodes and "vpivot" in kept and "xpd.tail" not in kept

    # The transients hold the bias's nodes for their operating point and let them go, and take the
    # ring's reference as its branch current
    probe.branch_a = 190e-6
    deck, _ = probe.transient("ring_reference", 10e-9)
    assert f"v(xbias.x)={probe.settled['xbias.x']:.6g}" in deck and " uic" not in deck
    assert ".ic v(st0)=0 v(st1)=0" in deck
    assert "cells_ideal_reference.spice" in deck and "rscring" not in deck and "xreference" not in deck
    cells = (probe.session.folder / "cells_ideal_reference.spice").read_text()
    assert "ireference vdd dn dc 1.900000e-04" in cells and "ring_reference\n" not in cells.split(".ends ring\n")[0]

    # The noise analyses keep them through inductors and print the keeping currents; the ring's run
    # keeps its reference too
    points = [{node: 0.35 for node in noise.RING_NODES + noise.PHASES + ("vbot",)}] * 2
    with pytest.raises(KeyError):
        probe.ring_noise(points)
    probe.settled.update({node: 0.3 for node in probe.reference_nodes})
    ring_kept = probe.keeping(probe.ring_kept())
    assert "xring.xreference.x" in ring_kept and "xring.dn" not in ring_kept and "xbias.x" in ring_kept
    for text, count in ((probe.ring_noise(points), ring_kept), (probe.detector_noise("detector_noise", 0.38), kept)):
        keeps = [line for line in text.splitlines() if line.startswith("lkeep")]
        assert len(keeps) == len(count)
        assert any(line.split()[1] == "xbias.x" and float(line.split()[3]) == noise.KEEP_H for line in keeps)
        assert noise.keep_print(count) in text
        assert "rsc vdd xbias.x" in text
    assert "lkeep" not in probe.detector_noise("detector_alone", 0.38, 0.3)
    assert "rscring xring.xreference.x 0 {1/(2.000e-12*cscale*2.500000e+08)}" in probe.ring_noise(points)

    # The ring's sink drains into a node of its own, joined to vbot only at DC
    ring = probe.ring_noise(points)
    assert "cells_quiet_sink.spice" in ring and f"lsink xring.{noise.SINK_DRAIN} xring.vbot" in ring
    assert "let sink_a = lsink#branch" in ring and "noise v(sink_sense) vvc" in ring


def test_reference_settle_starts_from_the_reference_run(decks):
    _, probe = decks
    point = {node: 0.35 for node in noise.RING_NODES + noise.PHASES + ("vbot",)}
    probe.settled = dict(probe.state)
    with pytest.raises(noise.SimulationFailed):
        probe.reference_settle(point)
    probe.reference_start = {node: 0.25 + 0.001 * index for index, node in enumerate(probe.reference_nodes + ["xring.dn"])}
    deck = probe.reference_settle(point)
    held = dict(pair.split("=") for line in deck.splitlines() if line.startswith(".ic ") for pair in line.split()[1:])
    assert held["v(xring.xreference.vgate)"] == f"{probe.reference_start['xring.xreference.vgate']:.6g}"
    assert held["v(xbias.x)"] == f"{probe.state['xbias.x']:.6g}" and "v(vpivot)" not in held
    assert "uic" not in deck and "method=gear" in deck and "rscring xring.xreference.x" in deck
    assert all(f"find v({node})" in deck for node in probe.reference_nodes + ["xring.dn"])
    assert held["v(xring.dn)"] == f"{probe.reference_start['xring.dn']:.6g}"
    assert "lkeep" not in deck and "vhold_rp1 xring.rp1 0 dc 0.350000" in deck



TIES = ["rtie_row1x xring.row1x 0 1e+10", "rtie_row3x xring.row3x 0 1e+10", "rtie_col1x xring.col1x 0 1e+10",
        "rtie_col3x xring.col3x 0 1e+10"]


def test_frozen_decks_tie_the_decoder_only_when_asked(decks):
    _, probe = decks
    point = {node: 0.35 for node in noise.RING_NODES + noise.PHASES + ("vbot",)}
    probe.settled = dict(probe.state)
    probe.settled.update({node: 0.3 for node in probe.reference_nodes})
    probe.reference_start = {node: 0.25 for node in probe.reference_nodes + ["xring.dn"]}
    assert probe.decoder_nodes == ["row1x", "row3x", "col1x", "col3x"] and not probe.tied
    plain = {"noise": probe.ring_noise([point] * 2), "settle": probe.reference_settle(point)}
    assert not any("rtie_" in text for text in plain.values())

    # The tied decks add the four resistors and their comment, and nothing else
    probe.tied = True
    for name, text in (("noise", probe.ring_noise([point] * 2)), ("settle", probe.reference_settle(point))):
        lines = text.splitlines()
        assert [line for line in lines if line.startswith("rtie_")] == TIES
        start = lines.index(TIES[0]) - 3
        assert lines[start].startswith("* Tie the band decoder's series nodes to ground")
        assert lines[:start] + lines[start + 3 + len(TIES):] == plain[name].splitlines()


def frozen_session(tmp_path, logs):
    """A session whose runs write the given logs in turn and fail on every log that shows an error."""
    runs = []

    def run(name, deck):
        log = logs[len(runs)]
        runs.append(deck)
        (tmp_path / f"{name}.log").write_text(log)
        if "rror" in log:
            raise noise.SimulationFailed(f"ngspice run {name} failed")
        return log
    return SimpleNamespace(folder=tmp_path, run=run), runs


LOST_OP = ("Warning: source stepping failed\nError: The operating point could not be simulated successfully.\n"
           "DC solution failed -\ndoAnalyses: OP:  Timestep too small; trouble with node \"xbias.enb\"\n")


def test_run_frozen_ties_the_decoder_where_the_plain_operating_point_fails(decks, tmp_path):
    _, probe = decks
    said = []
    build = lambda: f"tied {probe.tied}"  # noqa: E731

    # A plain deck that converges is run once, untied
    session, runs = frozen_session(tmp_path, ["sink_a = -1.9e-03\n"])
    assert noise.run_frozen(session, probe, "ring_noise", build, said.append) == "sink_a = -1.9e-03\n"
    assert runs == ["tied False"] and not probe.tied and not said

    # One that loses its operating point is run again tied, and the log says so
    session, runs = frozen_session(tmp_path, [LOST_OP, "sink_a = -1.9e-03\n"])
    assert noise.run_frozen(session, probe, "ring_noise", build, said.append) == "sink_a = -1.9e-03\n"
    assert runs == ["tied False", "tied True"] and probe.tied
    assert said == ["ring_noise: no operating point in the plain deck (operating point could not be simulated, node "
                    "xbias.enb); running it again with the band decoder's row1x, row3x, col1x, col3x tied to ground "
                    "through 10 Gohm"]
    assert (tmp_path / "ring_noise_plain.log").read_text() == LOST_OP

    # A tied deck that fails, or a failure of another kind, is not run again
    session, runs = frozen_session(tmp_path, [LOST_OP])
    with pytest.raises(noise.SimulationFailed):
        noise.run_frozen(session, probe, "ring_noise", lambda: "deck", said.append)
    probe.tied = False
    session, runs = frozen_session(tmp_path, ["Error: no such vector sink_up_a\n"])
    with pytest.raises(noise.SimulationFailed):
        noise.run_frozen(session, probe, "ring_noise", lambda: "deck", said.append)
    assert runs == ["deck"] and not probe.tied and len(said) == 1


def test_switched_capacitance_from_the_cells():
    text = (ROOT / "analog" / "ring.sp").read_text()
    assert noise.switched_capacitance(text) == pytest.approx(2.0e-12, rel=1e-12)
    line = next(line for line in text.splitlines() if line.startswith("Csc "))
    assert noise.switched_capacitance(text.replace(line, "Csc sc_top vss {500f*cscale}")) == pytest.approx(5e-13)
    assert noise.switched_capacitance(text.replace(line, "Csc sc_top vss {1.5e-12*cscale}")) == pytest.approx(1.5e-12)
    for broken in (text.replace(line, "Csc sc_top vss 2p"), text.replace(line, "Csc sc_top vss {2p*rscale}"),
                   text.replace(line, ""), text.replace(line, line + "\n" + line),
                   text.replace("Csc sc_top", "Rsc sc_top"), text.replace(".subckt ring_reference", ".subckt other")):
        with pytest.raises(NoiseError):
            noise.switched_capacitance(broken)


def test_ideal_reference_netlist_feeds_dn():
    text = (ROOT / "analog" / "ring.sp").read_text()
    ideal = noise.ideal_reference_netlist(text, 1.9e-4)
    ring = ideal.split(".subckt ring ")[1].split(".ends ring\n")[0]
    assert "ireference vdd dn dc 1.900000e-04" in ring and "xreference" not in ring
    assert ideal.count("\n") == text.count("\n") + (0 if text.endswith("\n") else 1)
    for current in (0.0, -1e-4, float("nan")):
        with pytest.raises(NoiseError):
            noise.ideal_reference_netlist(text, current)
    with pytest.raises(NoiseError):
        noise.ideal_reference_netlist(text.replace("xreference vdd vss en ref dn bn ring_reference\n", ""), 1.9e-4)
    with pytest.raises(NoiseError):
        noise.ideal_reference_netlist(text.replace("xreference vdd vss en ref dn bn", "xreference vdd vss en ref dn"),
                                      1.9e-4)


def test_decks_refuse_cells_without_the_reference_capacitor(decks):
    session, probe = decks
    text = session.netlist.read_text()
    line = next(line for line in text.splitlines() if line.startswith("Csc ") and "{2.0p*cscale}" in line)
    session.netlist.write_text(text.replace(line, "Csc sc_top vss {1.5p*cscale}"))
    assert noise.Decks(session, 16, 9, 5, 0.38, probe.state).ring_csc_f == pytest.approx(1.5e-12)
    session.netlist.write_text(text.replace(line, ""))
    with pytest.raises(NoiseError, match="Csc"):
        noise.Decks(session, 16, 9, 5, 0.38, probe.state)


def test_kept_current_takes_the_largest_in_both_orders():
    levels = {"xbias.x": 0.35, "ipd": 0.3}
    log = "i(vkeep0) = 2.0e-09\ni(vkeep1) = -5.0e-09\n"
    assert noise.kept_current(log, levels) == ("ipd", -5.0e-09)
    log = "i(vkeep0) = -5.0e-09\ni(vkeep1) = 2.0e-09\n"
    assert noise.kept_current(log, levels) == ("xbias.x", -5.0e-09)


@pytest.mark.parametrize("log", ["i(vkeep0) = 2.0e-09\n", "i(vkeep0) = 2.0e-09\ni(vkeep1) = nan\n", ""])
def test_kept_current_refuses_a_missing_or_garbled_current(log):
    with pytest.raises(noise.SimulationFailed):
        noise.kept_current(log, {"xbias.x": 0.35, "ipd": 0.3})


def test_kept_current_refuses_a_kept_state_off_the_operating_point():
    with pytest.raises(NoiseError, match="xbias.x"):
        noise.kept_current("i(vkeep0) = -2.0e-07\ni(vkeep1) = 1.0e-09\n", {"xbias.x": 0.35, "ipd": 0.3})


def test_divider_decks_hold_nodes_that_exist(decks):
    from wenmere.blocks import internal_nodes, subcircuit
    session, probe = decks
    text = Path(session.netlist).read_text()
    ports, body = subcircuit(text, "divider")
    cells = {line.split()[0].lower(): line.split()[-1].lower() for line in body if line.lower().startswith("x")}
    for held, output in noise.DIVIDER_STAGES.values():
        parts = held.split(".")
        if len(parts) == 1:
            assert held in ports
        else:
            assert parts[0] == "xdivider" and parts[2] in internal_nodes(text, cells[parts[1]])
        assert output in ports
    deck = probe.divider_noise()
    assert "vin_div st2 0 dc 0" in deck
    assert "rshunt=1e10" in deck and "rshunt=1e12" not in deck
    assert ".ic v(st0)=0 v(st1)=0" in probe.divider_transient("divider_edges", 250e-12, 7.5e-9)[0]


# Edge paths

def test_edge_slope_reads_each_direction():
    time = np.linspace(0, 1e-9, 1001)
    wave = np.clip((time % 0.5e-9) * 7e9, 0, 0.7)
    wave = np.where(time % 0.5e-9 < 0.25e-9, wave, 0.7 - (time % 0.5e-9 - 0.25e-9) * 14e9)
    assert noise.edge_slope(time, wave, 0.35, "rise") == pytest.approx(7e9, rel=1e-6)
    assert noise.edge_slope(time, wave, 0.35, "fall") == pytest.approx(14e9, rel=1e-6)
    with pytest.raises(NoiseError):
        noise.edge_slope(time, np.zeros_like(time), 0.35, "rise")
    with pytest.raises(NoiseError):
        noise.edge_slope(time, wave[:-1], 0.35, "rise")
    with pytest.raises(NoiseError):
        noise.edge_slope(time, wave, 0.35, "both")


def test_edge_time_psd_adds_stages_at_their_rate():
    freq = np.geomspace(1e3, 1e10, 71)
    white, drive, duration, rate = 1e-24, 50e-6, 10e-12, 4e9
    one = noise.edge_time_psd(freq, [(np.full(freq.size, white), drive, duration)], rate)
    np.testing.assert_allclose(one, white * duration / (drive ** 2 * rate), rtol=1e-9)
    two = noise.edge_time_psd(freq, [(np.full(freq.size, white), drive, duration),
                                     (np.full(freq.size, white), 2 * drive, duration)], rate)
    np.testing.assert_allclose(two, 1.25 * one, rtol=1e-9)
    with pytest.raises(NoiseError):
        noise.edge_time_psd(freq, [], rate)
    with pytest.raises(NoiseError):
        noise.edge_time_psd(freq, [(np.full(freq.size - 1, white), drive, duration)], rate)


def test_path_noise_holds_each_stage_between_its_neighbours():
    path = (("in", 1), ("a", 0), ("xbuf.y", 0), ("b", 1))
    deck = noise.path_noise(["Path"], path, "chain", 0.7)
    blocks = deck.split("\nop\n")
    assert len(blocks) == 4
    levels = [{line.split()[1]: float(line.split()[-1]) for line in block.splitlines() if line.startswith("alter vpath")}
              for block in blocks[:3]]
    assert levels[0] == {"vpath0": 0.7, "vpath1": 0.35, "vpath2": 0.35, "vpath3": 0.0}
    assert levels[1] == {"vpath0": 0.7, "vpath1": 0.0, "vpath2": 0.35, "vpath3": 0.0}
    assert levels[2] == {"vpath0": 0.7, "vpath1": 0.0, "vpath2": 0.0, "vpath3": 0.35}
    assert "vpath0 in 0 dc 0 ac 1" in deck and "hpath3 path3 0 vpath3 1" in deck
    assert "print drive3_a" in deck and "wrdata chain_3.dat onoise_spectrum" in deck


# Duty corrector

def test_duty_cycle_of_a_known_wave():
    time = np.linspace(0, 2e-9, 20001)
    wave = np.where((time % 0.25e-9) < 0.1e-9, 0.7, 0.0)
    assert noise.duty_cycle(time, wave, 0.35) == pytest.approx(0.4, abs=2e-3)
    assert noise.duty_cycle(time, 0.7 - wave, 0.35) == pytest.approx(0.6, abs=2e-3)
    with pytest.raises(NoiseError):
        noise.duty_cycle(time[:100], wave[:100], 0.35)


def test_corrector_loop_gain_and_edge_noise():
    referred, at_vctl = np.array([1e-15, 1e-15]), np.array([4e-13, 1e-17])
    gain = noise.corrector_loop_gain(referred, at_vctl, 0.7, -1.5)
    np.testing.assert_allclose(gain, [20 * 2 * 0.7 * 1.5, 0.1 * 2 * 0.7 * 1.5])

    # Inside the loop's bandwidth a noise v referred to out moves the rising edge by v T/(4 vdd)
    psd = noise.corrector_time_psd(referred, 0.7, 250e-12, np.array([1e6, 0.0]))
    assert psd[0] == pytest.approx(1e-15 * (250e-12 / 2.8) ** 2, rel=1e-9)
    assert psd[1] == 0.0
    half = noise.corrector_time_psd(referred, 0.7, 250e-12, np.array([1.0, 1.0]))
    np.testing.assert_allclose(half, 0.5 * 1e-15 * (250e-12 / 2.8) ** 2, rtol=1e-9)
    with pytest.raises(NoiseError):
        noise.corrector_loop_gain(referred, at_vctl, 0.7, 0.0)
    with pytest.raises(NoiseError):
        noise.corrector_loop_gain(referred, at_vctl[:1], 0.7, 1.0)
    with pytest.raises(NoiseError):
        noise.corrector_time_psd([1e-15, float("nan")], 0.7, 250e-12, [1.0, 1.0])


# Ring current

def test_ring_current_phase_noise_known_answer():
    freq = np.geomspace(1e3, 1e10, 71)
    current, carrier = 2e-3, 4e9
    psd = 1e-18 / freq + 1e-22
    out = np.array([1e4, 1e6])
    s_phi = noise.ring_current_phase_noise(freq, psd, current, carrier, out)
    expected = (1e-18 / out + 1e-22) / current ** 2 * (carrier / out) ** 2
    np.testing.assert_allclose(s_phi, expected, rtol=1e-3)
    doubled = noise.ring_current_phase_noise(freq, psd, 2 * current, carrier, out)
    np.testing.assert_allclose(doubled, expected / 4, rtol=1e-3)
    halved = noise.ring_current_phase_noise(freq, psd, current, carrier, out, sensitivity=0.5)
    np.testing.assert_allclose(halved, expected / 4, rtol=1e-3)
    with pytest.raises(NoiseError):
        noise.ring_current_phase_noise(freq, psd, current, carrier, out, sensitivity=0.0)
    with pytest.raises(NoiseError):
        noise.ring_current_phase_noise(freq, psd, 0.0, carrier, out)
    with pytest.raises(NoiseError):
        noise.ring_current_phase_noise(freq, psd[:-1], current, carrier, out)
    with pytest.raises(NoiseError):
        noise.ring_current_phase_noise(freq, psd, current, carrier, [1e2])


def test_ring_current_moves_the_edge_by_d_over_2_pi_fu():
    p = params.load(CASES / "model_tt.json")
    from model import analysis
    vc = p.presets_v["vpivot"]
    fu = analysis.loop_response(p, 16, 7, 8, vc).fu_hz
    relative = 1e-16
    made = made_section(ring_current=0.0)
    low = np.array(made["freq_hz"]) < 3e4
    made["ring_current_rad2_per_hz"] = (relative * (16 * 250e6 / np.array(made["freq_hz"])) ** 2).tolist()
    shares = noise.jitter_shares(p, made, 16, 7, 8, vc, f_lo=1e4, f_hi=2e4)
    assert shares["ring_current"] == pytest.approx(math.sqrt(relative * 1e4) / (2 * math.pi * fu) * 1e12, rel=0.05)
    assert low.any()


def test_sink_device_and_quiet_netlist():
    text = (ROOT / "analog" / "ring.sp").read_text()
    assert noise.sink_device(text) == ("vbot", "dn")
    quiet = noise.quiet_sink_netlist(text)
    line = next(line for line in quiet.splitlines() if line.split() and line.split()[0] == "Nsink")
    assert line.split()[1:3] == [noise.SINK_DRAIN, "dn"]
    assert quiet.count("vbot") == text.count("vbot") - 1
    with pytest.raises(NoiseError, match="Nsink"):
        noise.sink_device(text.replace("Nsink ", "Nsunk "))
    with pytest.raises(NoiseError):
        noise.sink_device(text, cell="nothing")


# Lock offset

def test_lock_offset_known_answers():
    vs, c1, vdd = np.array([0.1, 0.7]), 200e-15, 0.7
    offset, ipd = noise.lock_offset(vs, [20e-6, 20e-6], c1, vdd, 0.4)
    assert offset == pytest.approx(c1 * 0.3 / 20e-6, rel=1e-9)
    assert ipd == pytest.approx(20e-6)

    # Ipd linear in vs: the time is C1 ln(I(vdd)/I(vs))/slope
    slope = 50e-6
    offset, ipd = noise.lock_offset(vs, slope * vs, c1, vdd, 0.35)
    assert offset == pytest.approx(c1 / slope * math.log(0.7 / 0.35), rel=1e-6)
    assert ipd == pytest.approx(slope * 0.35)


@pytest.mark.parametrize("vs, ipd, vs_lock", [([0.1, 0.7], [20e-6, -1e-6], 0.4), ([0.7, 0.1], [20e-6, 20e-6], 0.4),
                                              ([0.1, 0.7], [20e-6], 0.4), ([0.1, 0.7], [20e-6, 20e-6], 0.75),
                                              ([0.2, 0.7], [20e-6, 20e-6], 0.15),
                                              ([0.1, float("nan")], [20e-6, 20e-6], 0.4)])
def test_lock_offset_refuses_bad_tables(vs, ipd, vs_lock):
    with pytest.raises(NoiseError):
        noise.lock_offset(vs, ipd, 200e-15, 0.7, vs_lock)


# Worst seed and the jitter by source

def test_worst_seed_takes_the_lowest_bandwidth_in_both_orders():
    assert noise.worst_seed({3: 10.4, 9: 9.8, 5: 11.2}) == 9
    assert noise.worst_seed({5: 11.2, 9: 9.8, 3: 10.4}) == 9
    assert noise.worst_seed({1: 9.0, 2: 12.0}) == 1
    assert noise.worst_seed({2: 12.0, 1: 9.0}) == 1


@pytest.mark.parametrize("bandwidths", [{}, None, {1: float("nan")}, {1: "10"}, {1: 10.0, 2: -1.0}])
def test_worst_seed_refuses_missing_and_garbled_bandwidths(bandwidths):
    with pytest.raises(NoiseError):
        noise.worst_seed(bandwidths)


def test_jitter_shares_of_an_output_source_and_the_sum():
    p = params.load(CASES / "model_tt.json")
    vc = p.presets_v["vpivot"]
    level = 1e-34
    shares = noise.jitter_shares(p, made_section(buffer=level), 16, 7, 8, vc)
    assert shares["buffer"] == pytest.approx(math.sqrt(level * (1.25e8 - 1e4)) * 1e12, rel=1e-3)
    assert shares["corrector"] == pytest.approx(0.0, abs=1e-30) and shares["window"] == pytest.approx(0.0, abs=1e-30)
    assert shares["total"] == pytest.approx(shares["buffer"], rel=1e-9)

    # An input source goes through |H|^2, as the model's own sources do
    from model import analysis
    data = json.loads((CASES / "model_tt.json").read_text())
    made = made_section(latch=level, detector=level)
    data["noise"] = made
    model_shares = analysis.jitter_ps(params.from_dict(data, "test"), 16, 7, 8, vc)
    shares = noise.jitter_shares(p, made, 16, 7, 8, vc)
    assert shares["latch"] == pytest.approx(model_shares["detector"], rel=1e-9)
    assert shares["total"] == pytest.approx(math.sqrt(2) * shares["latch"], rel=1e-9)


def test_jitter_shares_refuse_a_section_without_a_source():
    p = params.load(CASES / "model_tt.json")
    made = made_section()
    del made["output_s2_per_hz"]["corrector"]
    with pytest.raises(NoiseError, match="corrector"):
        noise.jitter_shares(p, made, 16, 7, 8, p.presets_v["vpivot"])
    made = made_section()
    del made["ring_current_rad2_per_hz"]
    with pytest.raises(NoiseError, match="ring_current"):
        noise.jitter_shares(p, made, 16, 7, 8, p.presets_v["vpivot"])


def test_current_sensitivity_known_answer():
    assert noise.current_sensitivity(0.241, 0.375) == pytest.approx(0.6427, rel=1e-3)
    assert noise.current_sensitivity(0.375, 0.241) == pytest.approx(1 / 0.6427, rel=1e-3)
    for kvco, sink in ((0.241, 0.0), (0.241, -0.375), (float("nan"), 0.375), ("0.2", 0.375)):
        with pytest.raises(NoiseError):
            noise.current_sensitivity(kvco, sink)
