"""Jitter sources from impulse sensitivity and .noise."""
import argparse
import json
import math
import os
import re
import sys
import time as clock
from pathlib import Path

import numpy as np

from model.params import NOISE_SOURCES as INPUT_SOURCES, OUTPUT_NOISE_SOURCES as OUTPUT_SOURCES
from wenmere.blocks import MeasurementError, instance, internal_nodes, subcircuit
from wenmere.measure import WaveformError, crossings, read_wrdata
from wenmere.spice import Session, SimulationFailed, figures

BOLTZMANN = 1.380649e-23
FREF = 250e6
TREF = 1 / FREF
NSEL = {12: (0, 0), 16: (0, 1), 20: (1, 0)}
RING_NODES = ("rp1", "rp2", "rp3", "rn1", "rn2", "rn3")
PHASES = ("p1", "p2", "p3", "n1", "n2", "n3")
KICKED_NODE = "rp1"
OUTPUT_FREQ_HZ = np.unique(np.concatenate([np.geomspace(1e4, 1e8, 41), [1.25e8]]))
SWEEP = "dec 10 1e3 1e10"
WHITE_HZ = 1e9
KICKS = 20
KICK_GAP_CYCLES = 4
KICK_START = 6
WARMUP_S = 3e-9
KICK_CHARGE_C = 2e-15
KICK_HALF_WIDTH_S = 5e-12
BIAS_POINTS = 12
BIAS_PORTS = ("ipd", "ivco", "vlo", "vpivot", "vhi")
# Nothing switches in the settling run; at ff 2 us left every node but the enable timers within
# 20 nV of its end over the last 200 ns.
SETTLE_S = 2e-6
KEEP_H = 1e9
# A kept node more than a few mV off its own level draws far more than this from a bias branch. The
# largest seen was 21 nA at ss_cold, on an enable timer still settling through its 1 Mohm.
KEEP_LIMIT_A = 100e-9
MAX_STEP_S = 2e-12
# The band decoder's series nodes. For every band code one or two of them sit between two off devices,
# with nothing but leakage and the 1 Tohm shunt to set their level.
DECODER_NODES = ("row1x", "row3x", "col1x", "col3x")
TIE_OHM = 10e9
OP_FAILED = re.compile(r"operating point could not be simulated|(?:DC|Transient) solution failed", re.I)
CSC_F = 50e-15
REFERENCE_CELL = "ring_reference"
REFERENCE_CAPACITOR = "Csc"
SHARES = ("ring", "ring_current") + INPUT_SOURCES + OUTPUT_SOURCES
SINK_DEVICE = "Nsink"
SINK_DRAIN = "sink_drain"
SINK_STEP_V = 0.01
# The path from st0 to the window-open edge, and from inp to out's rising edge, each with the level it
# ends at as a fraction of vdd
WINDOW_PATH = (("st0", 1), ("xnocgen.st0d1", 0), ("xnocgen.st0d", 1), ("xnocgen.pheb", 0), ("phe", 1))
BUFFER_PATH = (("inp", 1), ("xbuf.a0", 0), ("xbuf.a1", 1), ("xbuf.a2", 0), ("xbuf.a3", 1), ("xbuf.x", 0),
               ("xbuf.y", 0), ("out", 1))
LATCH_PATH = (("ref", 1), ("xpd.qb", 0))
# y follows x through a pass gate, so it is held with x while x is the stage; held at its old level, it
# would feed x through the gate against the stage's drive
FOLLOWERS = ("xbuf.y",)
TRIM_STEP_V = 0.02
NOTE = "estimate from ISF and .noise sensitivities; devices are silent in transient"
OPTIONS = [
    "* A 1 Tohm shunt on every node and a 1 nA abstol let runs through the fast edges, as in the",
    "* loop bench.",
    ".options method=trap abstol=1e-9 rshunt=1e12",
]


# The path decks and the divider's noise deck hold logic nodes at mid-swing, and at ss_cold the window
# path's operating point failed on a nearly idle node with 1 Tohm shunts, as did the divider's at
# N = 16. A 10 Gohm shunt adds 1 fA/rtHz and 70 pA a node, and moved the drives and spectra at ss by
# less than 2 ppm.
PATH_OPTIONS = ["* A 10 Gohm shunt on every node and a 1 nA abstol.", ".options method=trap abstol=1e-9 rshunt=1e10"]


class NoiseError(ValueError):
    """A noise measurement that is missing, garbled or out of its valid range."""


RING_IVCO = "Nring_ivco ivco ivco vdd vdd pmos_lvt l=40n nfin=14 $ 14 fins at 40 nm: the ring's ivco diode"


# Check inputs

def _vector(values, name, positive=False, nonnegative=False, increasing=False, length=None, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise NoiseError(f"{name}: not a sequence of numbers") from None
    if array.ndim != 1 or array.size == 0:
        raise NoiseError(f"{name}: needs a non-empty 1-D sequence")
    if not np.all(np.isfinite(array)):
        raise NoiseError(f"{name}: holds nan or inf")
    if length is not None and array.size != length:
        raise NoiseError(f"{name}: expected {length} values, found {array.size}")
    if positive and np.any(array <= 0):
        raise NoiseError(f"{name}: holds a value that is not positive")
    if nonnegative and np.any(array < 0):
        raise NoiseError(f"{name}: holds a negative value")
    if increasing and np.any(np.diff(array) <= 0):
        raise NoiseError(f"{name}: must increase strictly")
    if increasing and array.size < minimum:
        raise NoiseError(f"{name}: needs at least {minimum} values")
    return array


def _number(value, name, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)) or not math.isfinite(value):
        raise NoiseError(f"{name}: expected a finite number, found {value!r}")
    if positive and value <= 0:
        raise NoiseError(f"{name}: must be positive, found {value!r}")
    return float(value)


def held_state(state, nodes):
    """The levels of nodes from a state mapping, checked: every node present and finite."""
    if not isinstance(state, dict):
        raise NoiseError(f"bias state: expected a mapping of node to volts, found {type(state).__name__}")
    missing = [node for node in nodes if node not in state]
    if missing:
        raise NoiseError(f"bias state lacks {', '.join(missing[:6])}{' and more' if len(missing) > 6 else ''}")
    return {node: _number(state[node], f"bias state {node}") for node in nodes}


def keep_print(levels):
    """The print line for the currents of the keeping sources."""
    return "print " + " ".join(f"i(vkeep{index})" for index in range(len(levels)))


def node_lines(keyword, levels):
    """.ic or .nodeset lines, four nodes a line."""
    words = [f"v({node})={level:.6g}" for node, level in levels.items()]
    return [f"{keyword} " + " ".join(words[start:start + 4]) for start in range(0, len(words), 4)]


# Reduce the impulse sensitivity

def isf_from_kicks(kick_times, kicked_edges, reference_edges, period, charge):
    """Gamma/q_max at the phase of every kick, in 1/C, from edge times of a kicked and an unkicked run.

    The runs must match edge for edge. The offset of the kicked edges settles geometrically after a
    kick, because the ring's swing and its tail node recover by a fixed ratio each cycle. The ratio
    is fitted over all kicks from the second edge after each kick on, and every offset is extended
    to its final value, so a kick needs at least four edges before the next. A kick that brings the
    edges earlier advances the phase, so it gives a positive Gamma. Returns (phases in cycles from
    the reference edge, gamma_per_charge, settling ratio).
    """
    kicks = _vector(kick_times, "kick times", increasing=True)
    kicked = _vector(kicked_edges, "kicked edges", increasing=True)
    reference = _vector(reference_edges, "reference edges", increasing=True, minimum=6)
    period = _number(period, "period", positive=True)
    charge = _number(charge, "kick charge")
    if charge == 0:
        raise NoiseError("kick charge: must not be zero")
    if kicked.size != reference.size:
        raise NoiseError(f"kicked run has {kicked.size} edges, the reference run {reference.size}")
    offset = kicked - reference
    if np.any(np.abs(offset) > 0.25 * period):
        raise NoiseError("kicked and reference edges are more than a quarter period apart")
    if kicks[0] <= reference[0] or kicks[-1] > reference[-1]:
        raise NoiseError("kicks must fall between the reference run's first and last edges")

    # Collect each kick's offsets up to the next kick
    bounds = list(kicks[1:]) + [reference[-1] + 0.5 * period]
    runs = []
    for kick, bound in zip(kicks, bounds):
        values = offset[(reference > kick) & (reference < bound)]
        if values.size < 4:
            raise NoiseError(f"fewer than 4 edges between the kick at {kick:.4e} s and the next")
        runs.append(values)

    # Fit the settling ratio and extend every offset to its end
    ahead, behind = [], []
    for values in runs:
        steps = np.diff(values[1:])
        behind += list(steps[:-1])
        ahead += list(steps[1:])
    ahead, behind = np.array(ahead), np.array(behind)
    power = float(np.sum(behind ** 2))
    ratio = float(np.clip(np.sum(ahead * behind) / power, 0.0, 0.9)) if power > 0 else 0.0
    settled = [float(offset[reference < kicks[0]][-1])]
    settled += [float(values[-1] + (values[-1] - values[-2]) * ratio / (1 - ratio)) for values in runs]
    shifts = -np.diff(np.array(settled))

    # Place each kick on the kicked waveform's own cycle
    index = np.searchsorted(reference, kicks, side="right") - 1
    phases = ((kicks - reference[index] - np.array(settled[:-1])) / period) % 1.0
    gamma = 2 * math.pi * shifts / period / charge
    return phases, gamma, ratio


def periodic(phases, values, grid):
    """Values at grid phases, interpolated linearly around one cycle."""
    phases = _vector(phases, "phases")
    values = _vector(values, "values", length=phases.size)
    if np.any((phases < 0) | (phases >= 1)):
        raise NoiseError("phases: must lie in [0, 1)")
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    if np.any(np.diff(phases) <= 0):
        raise NoiseError("phases: two kicks at one phase")
    return np.interp(np.asarray(grid, dtype=float) % 1.0, phases, values, period=1.0)


def isf_moments(phases, gamma, points=4096):
    """(dc, rms) of a sampled ISF over one cycle."""
    grid = (np.arange(points) + 0.5) / points
    values = periodic(phases, gamma, grid)
    return float(values.mean()), float(math.sqrt(np.mean(values ** 2)))


# Combine sources into phase noise

def split_white(freq, psd, white_hz=WHITE_HZ):
    """(white level, low-frequency excess) of a spectrum, the white level read at white_hz."""
    freq = _vector(freq, "frequencies", positive=True, increasing=True, minimum=2)
    psd = _vector(psd, "spectrum", nonnegative=True, length=freq.size)
    if not freq[0] <= white_hz <= freq[-1]:
        raise NoiseError(f"white level at {white_hz:.3g} Hz is outside the sweep ({freq[0]:.3g} to {freq[-1]:.3g})")
    white = float(np.exp(np.interp(math.log(white_hz), np.log(freq), np.log(np.maximum(psd, 1e-300)))))
    return white, np.maximum(psd - white, 0.0)


def ring_phase_noise(freq, gamma_per_charge, white_a2_per_hz, low_a2_per_hz, out_freq):
    """One-sided S_phi(out_freq) in rad^2/Hz of a free-running ring.

    gamma_per_charge[node][point] is Gamma/q_max of each node at each bias point of one cycle, in 1/C.
    white_a2_per_hz[node][point] is the white noise current into the node there, and
    low_a2_per_hz[node][point][f] the low-frequency excess over freq. The white part goes through
    the mean of (Gamma alpha)^2 over the cycle and the low part through the square of the mean of
    Gamma alpha, with alpha the noise's modulation along the cycle (Hajimiri's effective ISF).
    Nodes are taken as independent.
    """
    freq = _vector(freq, "frequencies", positive=True, increasing=True, minimum=2)
    out_freq = _vector(out_freq, "output frequencies", positive=True, increasing=True)
    gamma = np.asarray(gamma_per_charge, dtype=float)
    white = np.asarray(white_a2_per_hz, dtype=float)
    low = np.asarray(low_a2_per_hz, dtype=float)
    if gamma.ndim != 2 or white.shape != gamma.shape or low.shape != gamma.shape + (freq.size,):
        raise NoiseError(f"shapes differ: gamma {gamma.shape}, white {white.shape}, low {low.shape}, "
                         f"{freq.size} frequencies")
    for name, array in (("gamma", gamma), ("white", white), ("low", low)):
        if not np.all(np.isfinite(array)):
            raise NoiseError(f"{name}: holds nan or inf")
    if np.any(white < 0) or np.any(low < 0):
        raise NoiseError("noise currents must not be negative")

    # Sum the white and low-frequency rates of every node
    white_rate = float(np.sum(np.mean(gamma ** 2 * white, axis=1)))
    low_rate = np.sum(np.mean(gamma[:, :, None] * np.sqrt(low), axis=1) ** 2, axis=0)
    low_rate = np.exp(np.interp(np.log(out_freq), np.log(freq), np.log(np.maximum(low_rate, 1e-300))))
    return (white_rate + low_rate) / (2 * math.pi * out_freq) ** 2


def discharge_time_psd(freq, current_psd, current, duration, fref=FREF, white_hz=WHITE_HZ):
    """One-sided timing PSD in s^2/Hz of an edge set by a current running for duration.

    A slow relative change delta in the current moves the edge by delta * duration. The white part
    is averaged over the duration and sampled once a reference period, so its variance
    S*duration/(2 I^2) spreads evenly up to fref/2.
    """
    current = _number(current, "current", positive=True)
    duration = _number(duration, "duration", positive=True)
    fref = _number(fref, "fref", positive=True)
    if duration > 1 / fref:
        raise NoiseError(f"duration {duration:.3e} s is longer than a reference period")
    white, low = split_white(freq, current_psd, white_hz)
    return low * (duration / current) ** 2 + white * duration / (current ** 2 * fref)


def ktc_time_psd(temp_k, c1, c2, ipd, fref=FREF):
    """One-sided timing PSD in s^2/Hz of the precharge and charge-share kT/C, white up to fref/2.

    The precharge leaves kT/C1 on vs. The transfer leaves kT C1/(C2 (C1 + C2)) on vc, which the
    loop sees as that error over the share on vs. Both turn into time through the slope Ipd/C1.
    """
    temp_k, c1, c2, ipd, fref = (_number(value, name, positive=True) for value, name in
                                 ((temp_k, "temperature"), (c1, "C1"), (c2, "C2"), (ipd, "Ipd"), (fref, "fref")))
    share = c1 / (c1 + c2)
    precharge = BOLTZMANN * temp_k / c1
    transfer = BOLTZMANN * temp_k * c1 / (c2 * (c1 + c2)) / share ** 2
    variance = (precharge + transfer) * (c1 / ipd) ** 2
    return 2 * variance / fref


def edge_time_psd(freq, stages, rate, white_hz=WHITE_HZ):
    """One-sided timing PSD in s^2/Hz of an edge through a chain of stages, sampled rate times a second.

    Each stage is (drive current PSD over freq, drive current, time the drive takes to bring its
    output to mid-swing). The stages are independent, so their timing PSDs add.
    """
    if not stages:
        raise NoiseError("no stages on the edge's path")
    return sum(discharge_time_psd(freq, psd, drive, duration, rate, white_hz) for psd, drive, duration in stages)


def corrector_loop_gain(input_psd, output_psd, vdd, duty_slope):
    """|L| of the duty loop over frequency, from the corrector's noise at vctl and referred to out.

    Their ratio is |vctl/out|^2. A trim step dv moves the duty by duty_slope dv, which the sense
    filters see as 2 vdd duty_slope dv on out.
    """
    referred = _vector(input_psd, "corrector noise referred to out", positive=True)
    output = _vector(output_psd, "corrector noise at vctl", nonnegative=True, length=referred.size)
    vdd = _number(vdd, "vdd", positive=True)
    duty_slope = _number(duty_slope, "duty slope")
    if duty_slope == 0:
        raise NoiseError("duty slope: the trim does not move the duty")
    return np.sqrt(output / referred) * 2 * vdd * abs(duty_slope)


def corrector_time_psd(input_psd, vdd, period, loop_gain):
    """Timing PSD in s^2/Hz of the output edge from the corrector's noise referred to its out input.

    Inside its bandwidth the corrector holds the duty where the sensed difference of out and outb
    cancels its noise, so a noise v referred to out moves the duty by v/(2 vdd). The trim splits that
    between the two edges, so the rising edge moves by half of the change of the high time. The
    loop's integrator makes the transfer |L|^2/(1 + |L|^2).
    """
    referred = _vector(input_psd, "corrector noise", nonnegative=True)
    loop_gain = _vector(loop_gain, "duty loop gain", nonnegative=True, length=referred.size)
    vdd = _number(vdd, "vdd", positive=True)
    period = _number(period, "period", positive=True)
    return referred * (period / (4 * vdd)) ** 2 * loop_gain ** 2 / (1 + loop_gain ** 2)


def duty_cycle(time, values, level):
    """Fraction of whole periods, first rising crossing to last, that values spend above level."""
    time = _vector(time, "time", increasing=True, minimum=2)
    values = _vector(values, "waveform", length=time.size)
    rises = crossings(time, values, level, "rise")
    if rises.size < 2:
        raise NoiseError("fewer than two rising edges, so no whole period")
    grid = np.linspace(rises[0], rises[-1], 200001)
    return float(np.mean(np.interp(grid, time, values) > level))


def ring_current_phase_noise(freq, sink_psd, sink_current, carrier, out_freq, sensitivity=1.0):
    """One-sided S_phi(out_freq) in rad^2/Hz of the ring from its stage sink's current noise.

    The sink sets the current of every stage at once, and a relative change d in that current
    changes the ring's frequency by sensitivity times d, so S_phi = sensitivity^2 (S_I/I^2) (f0/f)^2.
    Inside the loop this moves the output edge by sensitivity d/(2 pi fu) at low offsets.
    """
    sensitivity = _number(sensitivity, "ring current sensitivity", positive=True)
    freq = _vector(freq, "frequencies", positive=True, increasing=True, minimum=2)
    psd = _vector(sink_psd, "sink current noise", nonnegative=True, length=freq.size)
    current = _number(sink_current, "sink current", positive=True)
    carrier = _number(carrier, "carrier", positive=True)
    out_freq = _vector(out_freq, "output frequencies", positive=True, increasing=True)
    if out_freq[0] < freq[0] or out_freq[-1] > freq[-1]:
        raise NoiseError(f"output frequencies {out_freq[0]:.3g} to {out_freq[-1]:.3g} Hz are outside the sweep")
    relative = np.exp(np.interp(np.log(out_freq), np.log(freq), np.log(np.maximum(psd, 1e-300)))) / current ** 2
    return sensitivity ** 2 * relative * (carrier / out_freq) ** 2


def current_sensitivity(kvco_per_v, sink_per_v):
    """dln f/dln I of the ring from its relative tuning slope and its sink's relative slope, both over vc.

    vc acts on the ring only through the sink's gate net, so the ratio is the ring's own response to
    its current.
    """
    kvco_per_v = _number(kvco_per_v, "relative tuning slope", positive=True)
    sink_per_v = _number(sink_per_v, "relative sink slope", positive=True)
    return kvco_per_v / sink_per_v


def lock_offset(vs_table, ipd_table, c1, vdd, vs_lock):
    """(time in s for Ipd(vs) to bring C1 from vdd to vs_lock, Ipd at vs_lock in A)."""
    vs_table = _vector(vs_table, "Ipd table vs", increasing=True, minimum=2)
    ipd_table = _vector(ipd_table, "Ipd table current", positive=True, length=vs_table.size)
    c1 = _number(c1, "C1", positive=True)
    vdd = _number(vdd, "vdd", positive=True)
    vs_lock = _number(vs_lock, "locked vs", positive=True)
    if not vs_lock < vdd:
        raise NoiseError(f"locked vs {vs_lock:.4f} V is not below vdd {vdd:.4f} V")
    if vs_lock < vs_table[0]:
        raise NoiseError(f"locked vs {vs_lock:.4f} V is below the Ipd table, which starts at {vs_table[0]:.4f} V")
    volts = np.linspace(vs_lock, vdd, 2001)
    rate = c1 / np.interp(volts, vs_table, ipd_table)
    offset = float(np.sum(0.5 * (rate[1:] + rate[:-1]) * np.diff(volts)))
    return offset, float(np.interp(vs_lock, vs_table, ipd_table))


def worst_seed(bandwidths):
    """The mismatch seed with the lowest bandwidth."""
    if not isinstance(bandwidths, dict) or not bandwidths:
        raise NoiseError("no bandwidths over seeds")
    values = {seed: _number(value, f"bandwidth of seed {seed}", positive=True) for seed, value in bandwidths.items()}
    return min(values, key=values.get)


def section(freq, ring, inputs, ring_current, outputs, note=True):
    """The parameter file's noise section, checked.

    inputs are timing noise at the detector's input, shaped by the loop like the reference, and
    outputs timing noise after the ring, which reaches the output unshaped. ring_current is phase
    noise from the ring's stage current, shaped like the ring's own.
    """
    freq = _vector(freq, "noise frequencies", positive=True, increasing=True, minimum=2)
    if freq[0] > 1e4 or freq[-1] < 1.25e8:
        raise NoiseError(f"noise frequencies must span 1e4 to 1.25e8 Hz, span {freq[0]:.3g} to {freq[-1]:.3g}")
    result = {"freq_hz": freq.tolist(),
              "ring_rad2_per_hz": _vector(ring, "ring", nonnegative=True, length=freq.size).tolist(),
              "ring_current_rad2_per_hz": _vector(ring_current, "ring current", nonnegative=True,
                                                  length=freq.size).tolist(),
              "input_s2_per_hz": {}, "output_s2_per_hz": {}}
    for key, names, given in (("input_s2_per_hz", INPUT_SOURCES, inputs), ("output_s2_per_hz", OUTPUT_SOURCES, outputs)):
        if not isinstance(given, dict):
            raise NoiseError(f"{key}: expected a mapping of source to spectrum")
        for name in names:
            if name not in given:
                raise NoiseError(f"no {name} timing noise")
            result[key][name] = _vector(given[name], name, nonnegative=True, length=freq.size).tolist()
    if note:
        result["note"] = NOTE
    return result


def jitter_shares(p, noise, n, band, gain, vc, f_lo=1e4, f_hi=1.25e8):
    """Output jitter in ps rms from f_lo to f_hi, in total and by source, from a noise section.

    The ring and its current are shaped by |1 - H|^2, the input sources by |H|^2, and the output
    sources reach the output as they are.
    """
    import dataclasses

    from model import analysis, params
    for key in ("freq_hz", "ring_rad2_per_hz", "ring_current_rad2_per_hz", "input_s2_per_hz", "output_s2_per_hz"):
        if key not in noise:
            raise NoiseError(f"noise section lacks {key}")
    freq = _vector(noise["freq_hz"], "noise frequencies", positive=True, increasing=True, minimum=2)

    # Check every source, then integrate as the model does
    def spectrum(psd, name):
        if psd is None:
            raise NoiseError(f"noise section lacks {name}")
        return _vector(psd, name, nonnegative=True, length=freq.size)

    section = params.Noise(
        freq, spectrum(noise["ring_rad2_per_hz"], "ring"), spectrum(noise["ring_current_rad2_per_hz"], "ring_current"),
        {name: spectrum(noise["input_s2_per_hz"].get(name), name) for name in INPUT_SOURCES},
        {name: spectrum(noise["output_s2_per_hz"].get(name), name) for name in OUTPUT_SOURCES})
    return analysis.jitter_ps(dataclasses.replace(p, noise=section), n, band, gain, vc, f_lo, f_hi)


def shaped_phase_noise(p, noise, n, band, gain, vc, freq):
    """One-sided S_phi at the output carrier in rad^2/Hz by source after the loop, at the given offsets."""
    from model import analysis
    response = analysis.loop_response(p, n, band, gain, vc)
    response._require_stable()
    grid = _vector(noise["freq_hz"], "noise frequencies", positive=True, increasing=True, minimum=2)
    freq = _vector(freq, "plot frequencies", positive=True, increasing=True)
    closed = response.closed_loop(response.at(freq))
    omega = 2 * math.pi * n * p.fref_hz

    def spectrum(values):
        return np.exp(np.interp(np.log(freq), np.log(grid), np.log(np.maximum(np.asarray(values, dtype=float), 1e-300))))

    shaped = {"ring": spectrum(noise["ring_rad2_per_hz"]) * np.abs(1 - closed) ** 2,
              "ring_current": spectrum(noise["ring_current_rad2_per_hz"]) * np.abs(1 - closed) ** 2}
    shaped.update({name: spectrum(noise["input_s2_per_hz"][name]) * np.abs(closed) ** 2 * omega ** 2
                   for name in INPUT_SOURCES})
    shaped.update({name: spectrum(noise["output_s2_per_hz"][name]) * omega ** 2 for name in OUTPUT_SOURCES})
    return shaped


# Read ngspice noise output

def read_spectrum(path, vector="onoise_spectrum"):
    """(freq, PSD) from a wrdata file of a noise spectrum, which ngspice writes in units per root hertz."""
    try:
        waves = read_wrdata(path, [vector])
    except WaveformError as error:
        raise NoiseError(str(error)) from None
    freq = _vector(waves["time"], f"{path}: frequency", positive=True, increasing=True)
    return freq, _vector(waves[vector], f"{path}: spectrum", nonnegative=True) ** 2


def _corner_value(session, name):
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value is not None:
        return float(value)
    header = Path(session.header).read_text()
    pattern = r"(?im)^\.temp\s+([0-9.eE+-]+)" if name == "temp" else rf"(?im)^\.param\s+{name}\s*=\s*\{{?([0-9.eE+-]+)"
    match = re.search(pattern, header)
    if not match:
        raise SimulationFailed(f"no {name} in the corner header {session.header}")
    return float(match[1])


# Find the ring's sink

def sink_device(netlist, cell="ring", name=SINK_DEVICE):
    """(drain, gate) nets of the named transistor of a cell."""
    try:
        _, body = subcircuit(netlist, cell)
    except MeasurementError as error:
        raise NoiseError(str(error)) from None
    found = [line.split() for line in body if line.split()[0].lower() == name.lower()]
    if len(found) != 1:
        raise NoiseError(f"expected one device {name} in {cell}, found {len(found)}")
    words = found[0]
    if len(words) < 6 or not words[0].lower().startswith("n"):
        raise NoiseError(f"{name} in {cell} is not a transistor: {' '.join(words)}")
    return words[1].lower(), words[2].lower()


def quiet_sink_netlist(netlist, node=SINK_DRAIN, cell="ring", name=SINK_DEVICE):
    """The netlist with the sink's drain moved to a node of its own, which a deck can hold."""
    sink_device(netlist, cell, name)
    lines, inside, moved = [], False, 0
    for raw in netlist.splitlines():
        words = raw.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell
        elif keyword == ".ends":
            inside = False
        elif inside and keyword == name.lower():
            raw = " ".join([words[0], node] + words[2:])
            moved += 1
        lines.append(raw)
    if moved != 1:
        raise NoiseError(f"{name} in {cell} is split over continuation lines, so its drain cannot be moved")
    return "\n".join(lines) + "\n"


# Read the ring's reference from the cells

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def switched_capacitance(netlist, cell=REFERENCE_CELL, name=REFERENCE_CAPACITOR):
    """The nominal value in farads of a cell's switched capacitor, written {C*cscale}."""
    try:
        _, body = subcircuit(netlist, cell)
    except MeasurementError as error:
        raise NoiseError(str(error)) from None
    found = [line.split() for line in body if line.split()[0].lower() == name.lower()]
    if len(found) != 1:
        raise NoiseError(f"expected one capacitor {name} in {cell}, found {len(found)}")
    words = found[0]
    value = words[3] if len(words) > 3 else ""
    match = re.fullmatch(r"\{\s*([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)\s*(meg|[fpnumkgt])?\s*\*\s*cscale\s*\}", value, re.I)
    if not words[0].lower().startswith("c") or not match:
        raise NoiseError(f"{name} in {cell} is not a capacitor written {{C*cscale}}: {' '.join(words)}")
    farads = float(match[1]) * SUFFIXES.get((match[2] or "").lower(), 1.0)
    if not farads > 0:
        raise NoiseError(f"{name} in {cell} is not positive: {' '.join(words)}")
    return farads


def ideal_reference_netlist(netlist, current, cell="ring", reference=REFERENCE_CELL):
    """The netlist with the ring's reference replaced by an ideal source of its branch current into dn."""
    current = _number(current, "reference branch current", positive=True)
    try:
        ports, _ = subcircuit(netlist, reference)
    except MeasurementError as error:
        raise NoiseError(str(error)) from None
    missing = [port for port in ("vdd", "dn") if port not in ports]
    if missing:
        raise NoiseError(f"{reference} has no port {', '.join(missing)}")
    lines, inside, replaced = [], False, 0
    for raw in netlist.splitlines():
        words = raw.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x") and words[-1].lower() == reference:
            if len(words) != len(ports) + 2:
                raise NoiseError(f"the {reference} in {cell} does not give one net a port: {raw.strip()}")
            nets = dict(zip(ports, words[1:-1]))
            raw = f"ireference {nets['vdd']} {nets['dn']} dc {current:.6e}"
            replaced += 1
        lines.append(raw)
    if replaced != 1:
        raise NoiseError(f"expected one {reference} placed in {cell} on a line of its own, found {replaced}")
    return "\n".join(lines) + "\n"


# Build decks

class Decks:
    """Deck pieces for one corner and lock point."""

    def __init__(self, session, n, band, gain, vc, state):
        self.session = session
        self.netlist = Path(session.netlist).read_text()
        self.n, self.band, self.gain, self.vc = n, band, gain, vc
        found = set(internal_nodes(self.netlist, "ring"))
        missing = [node for node in RING_NODES + ("vbot",) if node not in found]
        if missing:
            raise SimulationFailed(f"the ring has no node {', '.join(missing)}")
        self.decoder_nodes = [node for node in DECODER_NODES if node in found]
        self.tied = False
        self.sink_drain, self.sink_gate = sink_device(self.netlist)
        if self.sink_drain != "vbot":
            raise NoiseError(f"the ring's {SINK_DEVICE} drains {self.sink_drain}, not vbot")

        # Every quiet node of the bias and the detector, as the settling run holds them
        self.bias_nodes = [f"xbias.{node}" for node in internal_nodes(self.netlist, "bias")] + list(BIAS_PORTS)
        self.detector_nodes = [f"xpd.{node}" for node in internal_nodes(self.netlist, "pd") if node != "q"] + ["hit"]
        self.state = held_state(state, self.bias_nodes + self.detector_nodes)
        self.settled = None

        # The ring's reference: its capacitor, the nodes its noise run keeps, and its settled start.
        # dn is started with them but never kept, since the sink's step in vc moves it.
        self.ring_csc_f = switched_capacitance(self.netlist)
        try:
            inside = internal_nodes(self.netlist, REFERENCE_CELL)
        except MeasurementError as error:
            raise NoiseError(str(error)) from None
        self.reference_nodes = [f"xring.xreference.{node}" for node in inside]
        self.reference_start = None
        self.branch_a = None

    def place(self, name, cell, nets):
        try:
            return instance(name, cell, self.netlist, nets)
        except MeasurementError as error:
            raise SimulationFailed(str(error)) from None

    def start(self, title, netlist=None):
        return [title] + self.session.includes(netlist) + ["", "vsupply vdd 0 {vdd}", ""]

    def bias(self, ref):
        """The bias enabled, with a resistor of 1/(Csc fref) into its reservoir in place of the switching.

        Every deck holds ref low, so Csc stays charged to vdd and the resistor carries the switched
        reference's mean current. Its 4kT/R equals the switched capacitor's sampled noise up to fref/2.
        """
        return [
            "* Bias, enabled, its switched reference as its mean current",
            self.place("xbias", "bias", {"vdd": "vdd", "vss": "0", "en": "vdd", "ref": ref, "ipd": "ipd",
                                         "ivco": "ivco", "vlo": "vlo", "vpivot": "vpivot", "vhi": "vhi"}),
            f"rsc vdd xbias.x {{1/({CSC_F:.3e}*cscale*{FREF:.6e})}}",
            "cw_ipd ipd 0 {1f*cscale*wscale}",
            "cw_ivco ivco 0 {1f*cscale*wscale}",
            "cw_vlo vlo 0 {0.15f*cscale*wscale}",
            "cw_vpivot vpivot 0 {0.15f*cscale*wscale}",
            "cw_vhi vhi 0 {0.15f*cscale*wscale}",
        ]

    def ring(self, loads=True, reference=True):
        """The ring at the lock point, its reference switching as a resistor, or as an ideal branch current."""
        pins = {"vdd": "vdd", "vss": "0", "vc": "vc", "vpivot": "vpivot", "ivco": "ivco", "en": "vdd", "ref": "0"}
        for bit in range(4):
            pins[f"band{bit}"] = "vdd" if (self.band >> bit) & 1 else "0"
            pins[f"gain{bit}"] = "vdd" if (self.gain >> bit) & 1 else "0"
        for phase in ("p1", "p2", "p3", "n1", "n2", "n3"):
            pins[phase] = phase
        lines = [
            "",
            "* Control voltage held at the lock point",
            f"vvc vc 0 dc {self.vc:.6f} ac 1",
            "cw_vc vc 0 {1f*cscale*wscale}",
            "",
            f"* Ring at band {self.band}, gain {self.gain}",
        ]
        if reference:
            lines += ["* Its reference's switched capacitor is taken as its mean current, with ref held low",
                      self.place("xring", "ring", pins),
                      f"rscring xring.xreference.x 0 {{1/({self.ring_csc_f:.3e}*cscale*{FREF:.6e})}}"]
        else:
            lines += [f"* Its reference is an ideal source of the branch's mean current ({self.branch_a * 1e6:.3f} uA)",
                      self.place("xring", "ring", pins)]
        if not loads:
            return lines
        lines += [
            "",
            "* Divider's first stages on p1, their balance load on n1",
            "xfirst vdd 0 p1 st0 divider_tspc",
            "xsecond vdd 0 st0 st1 divider_tspc",
            "cbal n1 0 {0.37f*cscale}",
            "cw_st0 st0 0 {0.15f*cscale*wscale}",
            "cw_st1 st1 0 {0.15f*cscale*wscale}",
            "",
            "* Buffer input on p2, the same gate load on n2",
            "Nbufn a0 p2 0 0 nmos_lvt l=20n nfin=2 $ as the buffer's input stage",
            "Nbufp a0 p2 vdd vdd pmos_lvt l=20n nfin=3 $ as the buffer's input stage",
            "Ndumn b0 n2 0 0 nmos_lvt l=20n nfin=2 $ gate area of the buffer's dummy",
            "Ndump b0 n2 vdd vdd pmos_lvt l=20n nfin=3 $ gate area of the buffer's dummy",
            "cw_a0 a0 0 {0.15f*cscale*wscale}",
            "cw_b0 b0 0 {0.15f*cscale*wscale}",
            "",
            "* Long-net wires on the phases",
        ]
        lines += [f"cw_{phase} {phase} 0 {{1f*cscale*wscale}}" for phase in ("p1", "p2", "p3", "n1", "n2", "n3")]
        return lines

    def transient(self, name, stop, kicks=()):
        """The ring on its bias and loads, started by one push and optionally kicked at KICKED_NODE."""
        kicks = list(kicks)
        if self.branch_a is None:
            raise SimulationFailed("the ring's reference has no branch current for this lock point")
        cells = Path(self.session.folder) / "cells_ideal_reference.spice"
        cells.write_text(ideal_reference_netlist(self.netlist, self.branch_a))
        lines = self.start(f"Ring {'kicked' if kicks else 'reference'} run at {self.session.corner}", cells)
        lines += self.bias("0") + self.ring(reference=False)
        lines += ["", "* Hold stage 1's sides 1 mV apart through the balanced operating point",
                  f".ic v(xring.rp1)={self.session.vdd / 2 + 1e-3:.6g} v(xring.rn1)={self.session.vdd / 2:.6g}"]
        if kicks:
            height = KICK_CHARGE_C / KICK_HALF_WIDTH_S
            points = ["0 0"]
            for kick in kicks:
                points += [f"{kick - KICK_HALF_WIDTH_S:.6e} 0", f"{kick:.6e} {height:.6e}",
                           f"{kick + KICK_HALF_WIDTH_S:.6e} 0"]
            lines += ["", f"* Kick {KICKED_NODE} with {KICK_CHARGE_C * 1e15:g} fC triangles", f"ikick 0 xring.{KICKED_NODE} pwl("]
            lines += ["+ " + " ".join(points[start:start + 6]) for start in range(0, len(points), 6)]
            lines[-1] += ")"
        vectors = [f"v(xring.{node})" for node in RING_NODES] + ["v(xring.vbot)", "v(vpivot)"]
        vectors += [f"v({phase})" for phase in PHASES]
        # Start the divider's stages low as well, since with their clock at mid-swing the toggling stages
        # have no operating point that ngspice finds at ff (N = 20, band 8)
        lines += self.hold() + ["", "* Divider stages start low", ".ic v(st0)=0 v(st1)=0"]
        lines += [""] + OPTIONS + [".control", "set wr_singlescale", "set wr_vecnames", f"save {' '.join(vectors)}",
                                   f"tran 0.5p {stop:.6e} 0 {MAX_STEP_S:.3e}", f"wrdata {name}.dat {' '.join(vectors)}",
                                   ".endc", ".end", ""]
        return "\n".join(lines), vectors

    def frozen(self, title, first):
        """The ring on its bias with its nodes, phases and vbot held at a bias point and its sink apart."""
        cells = Path(self.session.folder) / "cells_quiet_sink.spice"
        cells.write_text(quiet_sink_netlist(self.netlist))
        lines = self.start(title, cells) + self.bias("0") + self.ring(loads=False)
        lines += ["", "* Hold the ring nodes and sense the kicked one"]
        lines += [f"vhold_{node} xring.{node} 0 dc {first[node]:.6f}" for node in RING_NODES]
        lines += [f"hsense sense 0 vhold_{KICKED_NODE} 1"]
        lines += ["* Hold the phases too, since their cross-coupled keepers form latches with no unique",
                  "* operating point while both ring nodes of a stage sit near mid-swing. The divider and",
                  "* buffer loads are left out for the same reason, as the held phases hide them from the ring."]
        lines += [f"vhold_{phase} {phase} 0 dc {first[phase]:.6f}" for phase in PHASES]
        lines += [f"vbot_level bot_level 0 dc {first['vbot']:.6f}", "lbot xring.vbot bot_level 1"]
        lines += ["* Join the sink's drain to vbot through KEEP_H for the operating point, and to ground through",
                  "* 1 F across the sweep, so its noise and its gate's leave through vsink and are taken once, as",
                  "* the ring current's own source. A source holding the drain left no operating point at one",
                  "* bias point at ss_cold.",
                  f"lsink xring.{SINK_DRAIN} xring.vbot {KEEP_H:.3g}", f"csink xring.{SINK_DRAIN} sink_ac 1",
                  "vsink sink_ac 0 dc 0", "hsink sink_sense 0 vsink 1"]
        if self.tied:
            lines += ["* Tie the band decoder's series nodes to ground. One or two of them sit between two off",
                      "* devices, and with only leakage to set their level the operating point failed at ss_cold",
                      "* (N = 16, band 12). The row and column lines do not move measurably."]
            lines += [f"rtie_{node} xring.{node} 0 {TIE_OHM:.3g}" for node in self.decoder_nodes]
        return lines

    def ring_noise(self, points, weights=None):
        """Noise current into the kicked node with the ring frozen at each bias point.

        The six ring nodes are held by sources, and vbot is held at its mean through 1 H, so its
        noise moves freely above a few hertz while its level is the running one. The stages are
        alike, so the other nodes take the kicked node's noise shifted by their delay. With weights
        (Gamma/q_max of each node at each point, in 1/fC), a chain of controlled sources also sums
        the six node currents so weighted, which keeps the correlation between nodes.
        """
        lines = self.frozen(f"Ring node noise at {self.session.corner}", points[0])
        if weights is not None:
            lines += ["", "* Sum the node currents weighted by their sensitivity"]
            below = "0"
            for node in RING_NODES:
                lines += [f"hnode_{node} node_{node} 0 vhold_{node} 1",
                          f"eweight_{node} weighted_{node} {below} node_{node} 0 {weights[0][node]:.6e}"]
                below = f"weighted_{node}"
        lines += self.keep(self.ring_kept())
        lines += [""] + OPTIONS + [".control", "set wr_singlescale", "set wr_vecnames", "op",
                                   keep_print(self.keeping(self.ring_kept())), "let sink_a = lsink#branch",
                                   "print sink_a"]
        lines += noise_lines("v(sink_sense)", "vvc", "ring_sink.dat", 1)
        count = 1
        for index, point in enumerate(points):
            for node in RING_NODES + PHASES + ("vbot",):
                source = "vbot_level" if node == "vbot" else f"vhold_{node}"
                lines.append(f"alter {source} dc = {point[node]:.6f}")
            count += 1
            lines += noise_lines("v(sense)", "vvc", f"ring_noise_{index}.dat", count)
            if weights is not None:
                lines += [f"alter eweight_{node} gain = {weights[index][node]:.6e}" for node in RING_NODES]
                count += 1
                lines += noise_lines(f"v(weighted_{RING_NODES[-1]})", "vvc", f"ring_phase_{index}.dat", count)
        lines += ["* Step vc to find how the sink's current follows it",
                  f"alter vvc dc = {self.vc + SINK_STEP_V:.6f}", "op", "let sink_up_a = lsink#branch", "print sink_up_a"]
        lines += [".endc", ".end", ""]
        return "\n".join(lines)

    def reference_settle(self, point):
        """The ring frozen at a bias point, its reference started from its own settling run and let go.

        The settling run switches ref and the noise run holds it low with Csc as a resistor, so the
        levels differ by the ripple on x. Every node of the reference starts at its settling run's
        end (.ic without uic), which gives the operating point that ngspice does not find from zero at
        ss_cold and ff, and gear at 1 ns steps settles it on the resistor. The bias starts from its
        own settled state in the same way.
        """
        if self.reference_start is None:
            raise SimulationFailed("the ring's reference has no start levels for this lock point")
        lines = self.frozen(f"Ring reference settling at {self.session.corner}", point)
        lines += self.hold() + node_lines(".ic", self.reference_start)
        lines += [""] + [line.replace("method=trap", "method=gear") for line in OPTIONS]
        lines += ["* The first step is 0.1 ns, because at ff (N = 12) the run stopped on its first 1 ns step",
                  ".control", f"tran 0.1n {SETTLE_S:.6e} 0 1n"]
        lines += [f"meas tran reference_{index} find v({node}) at={SETTLE_S - 1e-12:.6e}"
                  for index, node in enumerate(self.reference_nodes + ["xring.dn"])]
        lines += [".endc", ".end", ""]
        return "\n".join(lines)

    def ring_kept(self):
        """The nodes the ring's noise run keeps: the bias's own and its ports, and the ring's reference."""
        return self.bias_nodes + self.reference_nodes

    def detector(self, title, vs, ipd_level=None):
        """The detector in evaluate with its latch held clear and vs forced, on the bias or on a gate level."""
        lines = self.start(title)
        if ipd_level is None:
            lines += self.bias("0") + [RING_IVCO]
        else:
            lines += [f"vipd ipd 0 dc {ipd_level:.6f}", "cw_ipd ipd 0 {1f*cscale*wscale}"]
        lines += [
            "",
            "* Detector in evaluate, latch held clear, vs forced at the lock point",
            self.place("xpd", "pd", {"vdd": "vdd", "vss": "0", "ref": "0", "phe": "vdd", "php": "0", "ipd": "ipd",
                                     "vs": "vs", "hit": "hit"}),
            "vclear xpd.q 0 dc 0",
            f"vforce vs 0 dc {vs:.6f} ac 1",
            "hsense sense 0 vforce 1",
            "cw_hit hit 0 {1f*cscale*wscale}",
        ]
        return lines

    def settle(self):
        """The bias and the detector at the lock point's vs, from the bias run's end, held and let go.

        Every quiet node starts where the bias run ended (.ic without uic), so the operating point is
        found with them held, and gear at 1 ns steps lets them settle on the mean reference current.
        The end state is the start of every other deck's operating point here.
        """
        lines = self.detector(f"Bias settling at {self.session.corner}", self.vc)
        lines += [""] + node_lines(".ic", self.state)
        nodes = self.bias_nodes + self.detector_nodes
        lines += [""] + [line.replace("method=trap", "method=gear") for line in OPTIONS]
        lines += [".control", f"tran 1n {SETTLE_S:.6e} 0 1n"]
        lines += [f"meas tran settled_{index} find v({node}) at={SETTLE_S - 1e-12:.6e}"
                  for index, node in enumerate(nodes)]
        lines += [".endc", ".end", ""]
        return "\n".join(lines), nodes

    def hold(self):
        """.ic lines that hold the bias's quiet nodes at their settled levels for a transient's operating point."""
        return [""] + node_lines(".ic", self.quiet())

    def keep(self, nodes=None):
        """Keep nodes at their settled levels through KEEP_H for a noise analysis's operating point.

        The inductors are shorts at DC, so the operating point is found with the nodes held, and they
        are open across the sweep, so the nodes' noise moves freely. The sources are named
        vkeep0, vkeep1 and on in the order of keeping().
        """
        lines = ["", "* Keep the quiet nodes at their settled levels for the operating point"]
        for index, (node, level) in enumerate(self.keeping(nodes).items()):
            lines += [f"vkeep{index} keep{index} 0 dc {level:.6g}", f"lkeep{index} {node} keep{index} {KEEP_H:.3g}"]
        return lines

    def keeping(self, nodes=None):
        """The nodes a noise analysis keeps: the bias's own and its ports, unless others are named."""
        self.quiet()
        return {node: self.settled[node] for node in (self.bias_nodes if nodes is None else nodes)}

    def quiet(self):
        """The settled bias nodes that the transients hold; the ports follow their own loads there."""
        if self.settled is None:
            raise SimulationFailed("the bias has not been settled for this lock point")
        return {node: level for node, level in self.settled.items() if node.startswith("xbias.") or node == "ipd"}

    def detector_noise(self, name, vs, ipd_level=None):
        """Ipd noise at vs with the detector in evaluate, on the bias or on a noiseless gate level."""
        lines = self.detector(f"Detector current noise at {self.session.corner}", vs, ipd_level)
        kept = []
        if ipd_level is None:
            lines += self.keep()
            kept = [keep_print(self.keeping())]
        lines += [""] + OPTIONS + [".control", "set wr_singlescale", "set wr_vecnames", "op",
                                   "let ipd_a = -i(vforce)", "let ipd_v = v(ipd)", "print ipd_a ipd_v",
                                   ] + kept + noise_lines("v(sense)", "vforce", f"{name}.dat", 1) + [".endc", ".end", ""]
        return "\n".join(lines)

    def divider_common(self, title):
        select = NSEL[self.n]
        lines = self.start(title)
        lines += [
            self.place("xdivider", "divider", {"vdd": "vdd", "vss": "0", "ckp": "ckp", "ckn": "ckn",
                                               "nsel1": "vdd" if select[0] else "0",
                                               "nsel0": "vdd" if select[1] else "0", "div": "div", "div4": "div4",
                                               "st0": "st0", "st1": "st1", "st2": "st2"}),
            self.place("xnocgen", "nocgen", {"vdd": "vdd", "vss": "0", "div": "div", "st0": "st0", "st1": "st1",
                                             "st2": "st2", "phe": "phe", "php": "php", "pht": "pht", "phtb": "phtb"}),
        ]
        lines += [f"cw_{net} {net} 0 {{{load}*cscale*wscale}}" for net, load in
                  (("div", "2f"), ("div4", "2f"), ("st0", "0.15f"), ("st1", "0.15f"), ("st2", "0.15f"),
                   ("phe", "0.15f"), ("php", "0.15f"), ("pht", "0.15f"), ("phtb", "0.15f"), ("ckp", "1f"), ("ckn", "1f"))]
        return lines

    @staticmethod
    def ring_clock(period, positive="ckp", negative="ckn"):
        """Ring phases at the carrier from two inverters each, as the ring's output buffers."""
        lines = [
            "",
            "* Ring phases from two inverters each, as the ring's output buffers",
            f"v{positive}_source {positive}_source 0 pulse(0 {{vdd}} 100p 20p 20p {period / 2 - 20e-12:.6e} {period:.6e})",
            f"v{negative}_source {negative}_source 0 pulse({{vdd}} 0 100p 20p 20p {period / 2 - 20e-12:.6e} {period:.6e})",
        ]
        for net in (positive, negative):
            lines += [f"N{net}_n1 {net}_mid {net}_source 0 0 nmos_lvt l=20n nfin=4 $ as the ring's output buffer",
                      f"N{net}_p1 {net}_mid {net}_source vdd vdd pmos_lvt l=20n nfin=16 $ as the ring's output buffer",
                      f"N{net}_n2 {net} {net}_mid 0 0 nmos_lvt l=20n nfin=4 $ as the ring's output buffer",
                      f"N{net}_p2 {net} {net}_mid vdd vdd pmos_lvt l=20n nfin=16 $ as the ring's output buffer",
                      f"cw_{net}_mid {net}_mid 0 {{0.15f*cscale*wscale}}"]
        return lines

    def divider_transient(self, name, period, stop):
        lines = self.divider_common(f"Divider edges at N = {self.n}, {self.session.corner}")
        lines += self.ring_clock(period)
        vectors = ["v(ckp)", "v(st0)", "v(st1)", "v(div)", "v(st2)"]
        vectors += [f"v({node})" for node, _ in WINDOW_PATH if node != "st0"]

        # Start the stages low, as in the ring runs, since at N = 20 at ff and ss_cold the divider had no
        # operating point with its clock at rest
        lines += ["", "* Divider stages start low", ".ic v(st0)=0 v(st1)=0"]
        lines += [""] + OPTIONS + [".control", "set wr_singlescale", "set wr_vecnames", f"save {' '.join(vectors)}",
                                   f"tran 1p {stop:.6e} 0 {MAX_STEP_S:.3e}", f"wrdata {name}.dat {' '.join(vectors)}",
                                   ".endc", ".end", ""]
        return "\n".join(lines), vectors

    def divider_noise(self):
        """Output current noise of the three stages on the path to div's rising edge, each switched on.

        Each stage's input is held where the edge leaves it (pre low in the TSPC stages, qb low in the
        output flop) and its output is held at vdd/2, so the sensed current is the edge's drive.
        """
        lines = self.divider_common(f"Divider edge noise at {self.session.corner}")
        lines += ["", "vckp ckp 0 {vdd} ac 1", "vckn ckn 0 0"]
        for stage, (held, output) in DIVIDER_STAGES.items():
            lines += [f"vin_{stage} {held} 0 dc 0", f"vout_{stage} {output} 0 dc {{vdd/2}}",
                      f"hsense_{stage} sense_{stage} 0 vout_{stage} 1"]
        lines += [""] + PATH_OPTIONS + [".control", "set wr_singlescale", "set wr_vecnames", "op"]
        lines.append("print " + " ".join(f"i(vout_{stage})" for stage in DIVIDER_STAGES))
        for count, stage in enumerate(DIVIDER_STAGES, start=1):
            lines += noise_lines(f"v(sense_{stage})", "vckp", f"divider_noise_{stage}.dat", count)
        lines += [".endc", ".end", ""]
        return "\n".join(lines)

    def transient_lines(self, name, vectors, stop):
        return [""] + OPTIONS + [".control", "set wr_singlescale", "set wr_vecnames", f"save {' '.join(vectors)}",
                                 f"tran 1p {stop:.6e} 0 {MAX_STEP_S:.3e}", f"wrdata {name}.dat {' '.join(vectors)}",
                                 ".endc", ".end", ""]

    def window_noise(self, levels):
        """The phase generator alone with its inputs held as the window opens, for the path's stages."""
        lines = self.start(f"Window-open path noise at {self.session.corner}")
        lines += [
            self.place("xnocgen", "nocgen", {"vdd": "vdd", "vss": "0", "div": "div", "st0": "st0", "st1": "st1",
                                             "st2": "st2", "phe": "phe", "php": "php", "pht": "pht", "phtb": "phtb"}),
            "",
            "* Divider states as the window opens",
        ]
        lines += [f"v{net} {net} 0 dc {levels[net]:.6f}" for net in ("div", "st1", "st2")]
        lines += [f"cw_{net} {net} 0 {{0.15f*cscale*wscale}}" for net in ("php", "pht", "phtb")]
        return path_noise(lines, WINDOW_PATH, "window_noise", self.session.vdd)

    def buffer(self):
        return [
            "",
            "* Output buffer on ring phases, its corrector held off, as in the top level",
            self.place("xbuf", "outbuf", {"vdd": "vdd", "vss": "0", "inp": "inp", "inn": "inn", "dccen": "0",
                                          "out": "out", "outb": "outb"}),
            "cw_out out 0 {10f*cscale*wscale}",
            "cw_outb outb 0 {10f*cscale*wscale}",
        ]

    def buffer_transient(self, name, period, stop, vctl=None):
        lines = self.start(f"Output buffer edges at {self.session.corner}") + self.buffer()
        lines += self.ring_clock(period, "inp", "inn")
        if vctl is not None:
            lines += ["", "* Trim control forced", f"vtrim xbuf.vctl 0 dc {vctl:.6f}"]
        vectors = [f"v({node})" for node, _ in BUFFER_PATH] + ["v(xbuf.vctl)"]
        return "\n".join(lines + self.transient_lines(name, vectors, stop)), vectors

    def buffer_noise(self, vctl):
        """The buffer's stages with the trim control held by a quiet source, so the corrector stays out."""
        lines = self.start(f"Output buffer noise at {self.session.corner}") + self.buffer()
        lines += ["vinn inn 0 dc 0", "cw_inp inp 0 {1f*cscale*wscale}", f"vtrim xbuf.vctl 0 dc {vctl:.6f}"]
        return path_noise(lines, BUFFER_PATH, "buffer_noise", self.session.vdd)

    def corrector_noise(self, vctl):
        """The corrector with out and outb at 50 % duty, its noise referred to out.

        The trim control is kept at its level through KEEP_H, because the integrator has no DC path of
        its own while the duty loop is open.
        """
        vdd = self.session.vdd
        lines = self.start(f"Duty corrector noise at {self.session.corner}")
        lines += [
            self.place("xdcc", "outbuf_dcc", {"vdd": "vdd", "vss": "0", "out": "out", "outb": "outb",
                                              "dccen": "vdd", "vctl": "vctl"}),
            f"vout out 0 dc {vdd / 2:.6f} ac 1",
            f"voutb outb 0 dc {vdd / 2:.6f}",
            f"vkeepc keepc 0 dc {vctl:.6f}",
            f"lkeepc vctl keepc {KEEP_H:.3g}",
            "cw_vctl vctl 0 {0.15f*cscale*wscale}",
        ]
        lines += [""] + OPTIONS + [".control", "set wr_singlescale", "set wr_vecnames", "op",
                                   f"noise v(vctl) vout {SWEEP}", "setplot noise1",
                                   "wrdata corrector_noise.dat inoise_spectrum onoise_spectrum", ".endc", ".end", ""]
        return "\n".join(lines)

    def latch(self, vs, ipd_level, php):
        return [
            "",
            "* Detector in evaluate on a quiet gate level, vs forced at the lock point",
            f"vipd ipd 0 dc {ipd_level:.6f}",
            "cw_ipd ipd 0 {1f*cscale*wscale}",
            self.place("xpd", "pd", {"vdd": "vdd", "vss": "0", "ref": "ref", "phe": "vdd", "php": "php", "ipd": "ipd",
                                     "vs": "vs", "hit": "hit"}),
            f"vforce vs 0 dc {vs:.6f}",
            "cw_hit hit 0 {1f*cscale*wscale}",
            "cw_ref ref 0 {1f*cscale*wscale}",
            php,
        ]

    def latch_transient(self, name, vs, ipd_level, stop=1.6e-9):
        """A precharge pulse clears the latch, then one reference edge sets it."""
        lines = self.start(f"Reference latch edge at {self.session.corner}")
        lines += self.latch(vs, ipd_level, "vphp php 0 pwl(0 {vdd} 0.3n {vdd} 0.32n 0)")
        lines += ["vref_source ref_source 0 pwl(0 0 1n 0 1.02n {vdd})"]
        for stage, (source, target) in enumerate((("ref_source", "ref_mid"), ("ref_mid", "ref"))):
            lines += [f"Nref_n{stage} {target} {source} 0 0 nmos_lvt l=20n nfin=4 $ as the ring's output buffer",
                      f"Nref_p{stage} {target} {source} vdd vdd pmos_lvt l=20n nfin=16 $ as the ring's output buffer"]
        lines.append("cw_ref_mid ref_mid 0 {0.15f*cscale*wscale}")
        vectors = [f"v({node})" for node, _ in LATCH_PATH] + ["v(xpd.q)"]
        return "\n".join(lines + self.transient_lines(name, vectors, stop)), vectors

    def latch_noise(self, vs, ipd_level):
        """The latch's set stack with its other latches held where the reference edge finds them."""
        vdd = self.session.vdd
        lines = self.start(f"Reference latch noise at {self.session.corner}")
        lines += self.latch(vs, ipd_level, "vphp php 0 dc 0")
        lines += ["* Hold q low, arm and the window latch set, and the mark and capture latches clear,",
                  "* since their keepers leave them without a unique operating point",
                  "vq xpd.q 0 dc 0", f"varm xpd.arm 0 dc {vdd:.6f}", f"vopen xpd.open 0 dc {vdd:.6f}",
                  "vw xpd.w 0 dc 0", "vsin xpd.s_in 0 dc 0"]
        return path_noise(lines, LATCH_PATH, "latch_noise", vdd)


def path_noise(lines, path, name, vdd):
    """Drive-current noise of every stage on an edge's path, one noise analysis a stage.

    Every node of the path is held by a source. For stage k the nodes before it sit where the edge
    leaves them, its output at vdd/2 and the nodes after it where they were before the edge, so the
    current in its source is the stage's drive. A node in FOLLOWERS is held with the node before it.
    The path's first source is the noise input.
    """
    lines = list(lines) + ["", "* Hold every node on the edge's path"]
    for index, (node, _) in enumerate(path):
        lines.append(f"vpath{index} {node} 0 dc 0" + (" ac 1" if index == 0 else ""))
        if index:
            lines.append(f"hpath{index} path{index} 0 vpath{index} 1")
    lines += [""] + PATH_OPTIONS + [".control", "set wr_singlescale", "set wr_vecnames"]
    for stage in range(1, len(path)):
        for index, (_, final) in enumerate(path):
            level = final if index < stage else (0.5 if index == stage else 1 - final)
            if index == stage + 1 and path[index][0] in FOLLOWERS:
                level = 0.5
            lines.append(f"alter vpath{index} dc = {level * vdd:.6f}")
        lines += ["op", f"let drive{stage}_a = i(vpath{stage})", f"print drive{stage}_a"]
        lines += noise_lines(f"v(path{stage})", "vpath0", f"{name}_{stage}.dat", stage)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def noise_lines(output, source, data, count):
    """One noise analysis and the wrdata of its spectrum.

    Every noise analysis makes two plots, the spectrum first, and leaves the integrated one current,
    so the count-th analysis of a run writes from plot noise(2 count - 1).
    """
    return [f"noise {output} {source} {SWEEP}", f"setplot noise{2 * count - 1}", f"wrdata {data} onoise_spectrum",
            "setplot const"]


# The output flop's qb is its port st2, so the divider's own net st2 holds it
DIVIDER_STAGES = {"st0": ("xdivider.xfirst.pre", "st0"), "st1": ("xdivider.xsecond.pre", "st1"),
                  "div": ("st2", "div")}


# Measure at a lock point

def _print_value(log, name):
    match = re.search(rf"(?im)^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log)
    if not match:
        raise SimulationFailed(f"no {name} in the log")
    return float(match[1])


def kept_current(log, levels):
    """(node, amps) of the keeping source that carries the most current at the operating point."""
    found = {}
    for index, value in re.findall(r"(?im)^\s*i\(vkeep(\d+)\)\s*=\s*([-+0-9.eE]+|nan)\s*$", log):
        found[int(index)] = float(value)
    nodes = list(levels)
    missing = [nodes[index] for index in range(len(nodes)) if index not in found]
    if missing:
        raise SimulationFailed(f"no current of the source keeping {', '.join(missing[:4])} in the log")
    if not all(math.isfinite(value) for value in found.values()):
        raise SimulationFailed("a keeping source's current is not a number")
    worst = max(range(len(nodes)), key=lambda index: abs(found[index]))
    if abs(found[worst]) > KEEP_LIMIT_A:
        raise NoiseError(f"the source keeping {nodes[worst]} carries {found[worst] * 1e9:.4g} nA, so the kept "
                         f"state is not the deck's own operating point")
    return nodes[worst], found[worst]


def edge_slope(time, values, level, kind="rise"):
    """Mean slope magnitude in V/s at the crossings of level in one direction (rise or fall)."""
    time = _vector(time, "time", increasing=True, minimum=2)
    values = _vector(values, "waveform", length=time.size)
    if kind == "rise":
        index = np.nonzero((values[:-1] < level) & (values[1:] >= level))[0]
    elif kind == "fall":
        index = np.nonzero((values[:-1] > level) & (values[1:] <= level))[0]
    else:
        raise NoiseError(f"edge kind must be rise or fall, found {kind!r}")
    if index.size == 0:
        raise NoiseError(f"no {'rising' if kind == 'rise' else 'falling'} edge")
    return float(np.mean(np.abs(values[index + 1] - values[index]) / (time[index + 1] - time[index])))


def settle_bias(session, decks, say):
    """Settle the bias and the detector from the bias run's end; the settled level of every quiet node."""
    started = clock.monotonic()
    deck, nodes = decks.settle()
    found = figures(session.run("bias_settle", deck))
    missing = [node for index, node in enumerate(nodes) if f"settled_{index}" not in found]
    if missing:
        raise SimulationFailed(f"the settling run gave no end value for {', '.join(missing)}")
    decks.settled = {node: found[f"settled_{index}"] for index, node in enumerate(nodes)}
    say(f"settling run took {clock.monotonic() - started:.1f} s: " + ", ".join(
        f"{node} {decks.settled[node]:.4f} V ({(decks.settled[node] - decks.state[node]) * 1e3:+.2f} mV from the "
        f"bias run's end)" for node in ("ipd", "xbias.x", "xbias.vn")))
    return decks.settled


def reference_branch(session, decks, say):
    """Take the ring's reference from its own settling run: its end levels and its mean branch current."""
    from wenmere import ring as ring_cells
    levels = ring_cells.reference_levels(session)
    found = ring_cells.reference_figures(session)
    if not found or "current" not in found:
        raise SimulationFailed("the ring's reference settling run gave no branch current")
    decks.reference_start = held_state(levels, decks.reference_nodes + ["xring.dn"])
    decks.branch_a = _number(abs(found["current"]), "reference branch current", positive=True)
    say(f"ring reference: branch {decks.branch_a * 1e6:.3f} uA from its settling run, x "
        f"{decks.reference_start['xring.xreference.x']:.4f} V at its end; Csc {decks.ring_csc_f * 1e12:.3g} pF "
        f"from the cells")
    return decks.branch_a


def run_frozen(session, decks, name, build, say):
    """Run a deck of the frozen ring, again with the decoder's series nodes tied where its operating point fails.

    build makes the deck's text. The tie stays for the lock point's later frozen decks, so that the
    kept levels come from the circuit that keeps them, and the plain deck's log is kept as
    NAME_plain.log.
    """
    try:
        return session.run(name, build())
    except SimulationFailed:
        log = (Path(session.folder) / f"{name}.log").read_text(errors="replace")
        if decks.tied or not decks.decoder_nodes or not OP_FAILED.search(log):
            raise

    # Keep the plain deck's log and tie the decoder
    (Path(session.folder) / f"{name}_plain.log").write_text(log)
    found = OP_FAILED.search(log)[0]
    trouble = re.search(r'trouble with node "([^"]+)"', log)
    decks.tied = True
    say(f"{name}: no operating point in the plain deck ({found}{', node ' + trouble[1] if trouble else ''}); "
        f"running it again with the band decoder's {', '.join(decks.decoder_nodes)} tied to ground through "
        f"{TIE_OHM / 1e9:g} Gohm")
    return session.run(name, build())


def settle_reference(session, decks, point, say):
    """Settle the ring's reference with ref low and Csc as a resistor, the ring frozen at a bias point."""
    started = clock.monotonic()
    found = figures(run_frozen(session, decks, "ring_reference_settle", lambda: decks.reference_settle(point), say))
    nodes = decks.reference_nodes + ["xring.dn"]
    missing = [node for index, node in enumerate(nodes) if f"reference_{index}" not in found]
    if missing:
        raise SimulationFailed(f"the reference settling run gave no end value for {', '.join(missing[:6])}")
    levels = {node: found[f"reference_{index}"] for index, node in enumerate(nodes)}
    decks.settled.update(levels)
    moved = max(nodes, key=lambda node: abs(levels[node] - decks.reference_start[node]))
    say(f"ring reference settling run took {clock.monotonic() - started:.1f} s: " + ", ".join(
        f"{node.split('.')[-1]} {levels[node]:.4f} V ({(levels[node] - decks.reference_start[node]) * 1e3:+.2f} mV "
        f"from its own run's end)" for node in ("xring.xreference.x", "xring.xreference.vgate", "xring.dn"))
        + f"; most moved {moved.split('.')[-1]}, {(levels[moved] - decks.reference_start[moved]) * 1e3:+.2f} mV")
    return levels


def measure_ring(session, decks, n, say, correlated=False):
    period_guess = 1 / (n * FREF)
    stop = WARMUP_S + (KICK_START + KICKS * KICK_GAP_CYCLES + 6) * period_guess * 1.1

    # Run the ring unkicked
    started = clock.monotonic()
    deck, vectors = decks.transient("ring_reference", stop)
    session.run("ring_reference", deck)
    reference = read_wrdata(session.folder / "ring_reference.dat", vectors)
    time = reference["time"]
    if time[-1] < 0.999 * stop:
        raise SimulationFailed(f"reference run stopped at {time[-1] * 1e9:.3f} ns")
    settled = time > WARMUP_S - 1e-9
    kicked_wave = reference[f"v(xring.{KICKED_NODE})"]
    level = 0.5 * (kicked_wave[settled].max() + kicked_wave[settled].min())
    edges = crossings(time, kicked_wave, level, "rise")
    edges = edges[edges > WARMUP_S - 1e-9]
    if edges.size < KICK_START + KICKS * KICK_GAP_CYCLES + 5:
        raise SimulationFailed(f"the ring gave {edges.size} edges after the warm-up; it may not oscillate")
    periods = np.diff(edges[KICK_START:])
    period = float(periods.mean())
    say(f"reference run took {clock.monotonic() - started:.1f} s: {1e-9 / period:.4f} GHz, period spread "
        f"{np.ptp(periods) * 1e15:.1f} fs, {KICKED_NODE} from {kicked_wave[settled].min():.3f} to "
        f"{kicked_wave[settled].max():.3f} V")

    # Kick once every gap cycles, a little later in the cycle each time
    first = KICK_START
    kicks = np.array([edges[first + index * KICK_GAP_CYCLES] + period * (index + 0.5) / KICKS
                      for index in range(KICKS)])
    started = clock.monotonic()
    deck, _ = decks.transient("ring_kicked", stop, kicks)
    session.run("ring_kicked", deck)
    kicked = read_wrdata(session.folder / "ring_kicked.dat", vectors)
    kicked_edges = crossings(kicked["time"], kicked[f"v(xring.{KICKED_NODE})"], level, "rise")
    kicked_edges = kicked_edges[kicked_edges > WARMUP_S - 1e-9]
    count = min(edges.size, kicked_edges.size)
    phases, gamma, ratio = isf_from_kicks(kicks, kicked_edges[:count], edges[:count], period, KICK_CHARGE_C)
    gamma_dc, gamma_rms = isf_moments(phases, gamma)
    say(f"kicked run took {clock.monotonic() - started:.1f} s: {KICKS} kicks of {KICK_CHARGE_C * 1e15:g} fC, "
        f"Gamma/q_max dc {gamma_dc * 1e-15:.5f} /fC, rms {gamma_rms * 1e-15:.5f} /fC, largest "
        f"{np.max(np.abs(gamma)) * 1e-15:.5f} /fC, offsets settle by {ratio:.3f} a cycle")

    # Place every node's ISF by its delay behind the kicked node
    cycle = (time >= edges[first - 1]) & (time < edges[first])
    start = edges[first - 1]
    delays = {}
    for node in RING_NODES:
        wave = reference[f"v(xring.{node})"]
        rises = crossings(time, wave, level, "rise")
        rises = rises[rises >= start - 0.1 * period]
        if rises.size == 0:
            raise SimulationFailed(f"{node} does not rise after {start * 1e9:.3f} ns")
        delays[node] = ((rises[0] - start) / period) % 1.0
    say("node delays behind " + KICKED_NODE + ": " + ", ".join(f"{node} {delays[node]:.3f}" for node in RING_NODES))

    # Freeze the ring at bias points along that cycle
    fractions = np.arange(BIAS_POINTS) / BIAS_POINTS
    points = []
    vbot = float(reference["v(xring.vbot)"][cycle].mean())
    for fraction in fractions:
        at = start + fraction * period
        point = {node: float(np.interp(at, time, reference[f"v(xring.{node})"])) for node in RING_NODES}
        point.update({phase: float(np.interp(at, time, reference[f"v({phase})"])) for phase in PHASES})
        point["vbot"] = vbot
        points.append(point)
    settle_reference(session, decks, points[0], say)
    started = clock.monotonic()
    weights = None
    if correlated:
        weights = [{node: float(periodic(phases, gamma, [fraction - delays[node]])[0]) * 1e-15 for node in RING_NODES}
                   for fraction in fractions]
    log = run_frozen(session, decks, "ring_noise", lambda: decks.ring_noise(points, weights), say)
    ring_keep = kept_current(log, decks.keeping(decks.ring_kept()))
    kicked_white, kicked_low, freq = [], [], None
    for index in range(BIAS_POINTS):
        freq, psd = read_spectrum(session.folder / f"ring_noise_{index}.dat")
        level_white, excess = split_white(freq, psd, white_hz=1 / period)
        kicked_white.append(level_white)
        kicked_low.append(excess)
    kicked_low = np.array(kicked_low)
    gamma_nodes, white, low = [], [], []
    for node in RING_NODES:
        shifted = fractions - delays[node]
        gamma_nodes.append(periodic(phases, gamma, shifted))
        white.append(periodic(fractions, kicked_white, shifted))
        low.append(np.array([periodic(fractions, column, shifted) for column in kicked_low.T]).T)
    white, low = np.array(white), np.array(low)
    s_phi = ring_phase_noise(freq, gamma_nodes, white, low, OUTPUT_FREQ_HZ)
    white_part = ring_phase_noise(freq, gamma_nodes, white, np.zeros_like(low), OUTPUT_FREQ_HZ)
    at_1mhz = float(np.interp(6.0, np.log10(OUTPUT_FREQ_HZ), s_phi))
    white_1mhz = float(np.interp(6.0, np.log10(OUTPUT_FREQ_HZ), white_part))
    corner = _flicker_corner(freq, white, low)
    say(f"ring noise run took {clock.monotonic() - started:.1f} s at {BIAS_POINTS} bias points: node current "
        f"{np.sqrt(white.mean()) * 1e12:.2f} pA/rtHz on average at the carrier, and on average above that "
        f"level up to {corner / 1e6:.3g} MHz; S_phi {10 * math.log10(at_1mhz):.1f} dB rad^2/Hz at 1 MHz "
        f"(L = {10 * math.log10(at_1mhz / 2):.1f} dBc/Hz), of which the white part through Gamma_rms "
        f"{10 * math.log10(white_1mhz):.1f} dB; the kept bias nodes carry at most {abs(ring_keep[1]) * 1e9:.3g} nA "
        f"({ring_keep[0]})")
    details = {}
    if correlated:
        details["ring_correlated_rad2_per_hz"] = correlated_phase_noise(session, period, say).tolist()

    # Take the sink's current noise as a change of every stage's current at once
    sink_current = abs(_print_value(log, "sink_a"))
    sink_slope = (abs(_print_value(log, "sink_up_a")) - sink_current) / SINK_STEP_V / sink_current
    sink_freq, sink_psd = read_spectrum(session.folder / "ring_sink.dat")
    current_phi = ring_current_phase_noise(sink_freq, sink_psd, sink_current, 1 / period, OUTPUT_FREQ_HZ)
    at_10khz = math.sqrt(np.interp(4, np.log10(sink_freq), sink_psd)) / sink_current
    say(f"ring current: {SINK_DEVICE} (gate {decks.sink_gate}) carries {sink_current * 1e3:.4f} mA, relative noise "
        f"{at_10khz * 1e9:.3f} ppb/rtHz at 10 kHz; S_phi {10 * math.log10(np.interp(6.0, np.log10(OUTPUT_FREQ_HZ), current_phi)):.1f} "
        f"dB rad^2/Hz at 1 MHz before the loop if the frequency follows the current one to one; the current "
        f"rises {sink_slope * 100:.2f} % a volt of vc")
    details["ring_current_rad2_per_hz"] = current_phi.tolist()
    details["sink_current_a"] = sink_current
    details["sink_relative_per_v"] = sink_slope
    return s_phi, details | {"period_s": period, "gamma_dc_per_fc": gamma_dc * 1e-15, "gamma_rms_per_fc": gamma_rms * 1e-15,
                   "isf_phases": phases.tolist(), "isf_per_c": gamma.tolist(), "settle_ratio": ratio,
                   "vbot_v": vbot, "vpivot_v": float(reference["v(vpivot)"][cycle].mean())}


def correlated_phase_noise(session, period, say):
    """S_phi from the weighted sum of all node currents at each bias point.

    The sum keeps the correlation between nodes, such as the tail node's noise that reaches every
    stage. Its low-frequency part is averaged as a magnitude over the cycle, so it is an upper
    bound where the sum changes sign along the cycle.
    """
    white, low, freq = [], [], None
    for index in range(BIAS_POINTS):
        freq, psd = read_spectrum(session.folder / f"ring_phase_{index}.dat")
        level, excess = split_white(freq, psd * 1e30, white_hz=1 / period)
        white.append(level)
        low.append(excess)
    rate = np.mean(white) + np.mean(np.sqrt(np.array(low)), axis=0) ** 2
    rate = np.exp(np.interp(np.log(OUTPUT_FREQ_HZ), np.log(freq), np.log(np.maximum(rate, 1e-300))))
    s_phi = rate / (2 * math.pi * OUTPUT_FREQ_HZ) ** 2
    at_1mhz = float(np.interp(6.0, np.log10(OUTPUT_FREQ_HZ), s_phi))
    say(f"with the nodes' correlation kept, S_phi {10 * math.log10(at_1mhz):.1f} dB rad^2/Hz at 1 MHz")
    return s_phi


def _flicker_corner(freq, white, low):
    """Highest frequency where the mean low-frequency excess still reaches the mean white level."""
    excess = low.mean(axis=(0, 1))
    above = np.nonzero(excess >= white.mean())[0]
    return float(freq[above[-1]]) if above.size else float(freq[0])


def measure_detector(session, decks, vc, temp_k, parameters, say):
    from model import analysis
    p = parameters
    vs_lock = analysis.lock_vs(p, vc)
    offset, ipd_lock = lock_offset(p.detector.vs_v, p.detector.ipd_a, p.detector.c1_f, session.vdd, vs_lock)
    started = clock.monotonic()
    log = session.run("detector_noise", decks.detector_noise("detector_noise", vs_lock))
    keep_node, keep_amps = kept_current(log, decks.keeping())
    ipd = _print_value(log, "ipd_a")
    ipd_level = _print_value(log, "ipd_v")
    if not ipd > 0:
        raise SimulationFailed(f"Ipd at vs = {vs_lock:.4f} V is {ipd:.3e} A")
    freq, total = read_spectrum(session.folder / "detector_noise.dat")
    session.run("detector_alone", decks.detector_noise("detector_alone", vs_lock, ipd_level))
    _, alone = read_spectrum(session.folder / "detector_alone.dat")
    bias_psd = np.maximum(total - alone, 0.0)

    # Refer the deck's relative Ipd noise to time over the measured discharge
    detector = np.exp(np.interp(np.log(OUTPUT_FREQ_HZ), np.log(freq),
                                np.log(np.maximum(discharge_time_psd(freq, alone, ipd, offset), 1e-300))))
    bias = np.interp(np.log(OUTPUT_FREQ_HZ), np.log(freq), bias_psd) * (offset / ipd) ** 2
    ktc = ktc_time_psd(temp_k, p.detector.c1_f, p.filter.c2_f, ipd_lock)
    say(f"detector runs took {clock.monotonic() - started:.1f} s: locked vs {vs_lock:.4f} V, Ipd there "
        f"{ipd_lock * 1e6:.3f} uA from the bias run's table and {ipd * 1e6:.3f} uA in the noise deck, C1 "
        f"{p.detector.c1_f * 1e15:.1f} fF, lock offset {offset * 1e12:.1f} ps; Ipd noise at 10 kHz {math.sqrt(np.interp(4, np.log10(freq), total)) * 1e12:.3f} "
        f"pA/rtHz ({math.sqrt(np.interp(4, np.log10(freq), alone)) * 1e12:.3f} from the detector), at 1 GHz "
        f"{math.sqrt(np.interp(9, np.log10(freq), total)) * 1e12:.3f}; kT/C {ktc:.3e} s^2/Hz at {temp_k:.1f} K; "
        f"the kept bias nodes carry at most {abs(keep_amps) * 1e9:.3g} nA ({keep_node})")
    return detector, bias, np.full(OUTPUT_FREQ_HZ.size, ktc), {"ipd_a": ipd_lock, "ipd_deck_a": ipd,
                                                                "ipd_level_v": ipd_level, "vs_lock_v": vs_lock,
                                                                "lock_offset_s": offset}


def measure_divider(session, decks, n, say):
    vdd = session.vdd
    period = 1 / (n * FREF)
    stop = TREF + 3.5e-9
    started = clock.monotonic()
    deck, vectors = decks.divider_transient("divider_edges", period, stop)
    session.run("divider_edges", deck)
    waves = read_wrdata(session.folder / "divider_edges.dat", vectors)
    late = waves["time"] > 1.5e-9
    time = waves["time"][late]
    slopes = {stage: edge_slope(time, waves[f"v({stage})"][late], vdd / 2) for stage in DIVIDER_STAGES}
    log = session.run("divider_noise", decks.divider_noise())
    total = None
    parts = []
    for stage in DIVIDER_STAGES:
        drive = abs(_print_value(log, f"i(vout_{stage})"))
        freq, psd = read_spectrum(session.folder / f"divider_noise_{stage}.dat")
        duration = 0.5 * vdd / slopes[stage]
        psd_time = discharge_time_psd(freq, psd, drive, duration)
        total = psd_time if total is None else total + psd_time
        parts.append(f"{stage} {slopes[stage] * 1e-9:.2f} V/ns, {drive * 1e6:.1f} uA "
                     f"({drive / slopes[stage] * 1e15:.2f} fF)")
    divider = _on_grid(freq, total)
    say(f"divider runs took {clock.monotonic() - started:.1f} s: " + "; ".join(parts)
        + f"; edge noise {divider[-1]:.3e} s^2/Hz at 125 MHz")

    # Hold the divider's states where the window-open edge finds them, and run its path
    started = clock.monotonic()
    falls = crossings(time, waves["v(xnocgen.pheb)"][late], vdd / 2, "fall")
    if falls.size == 0:
        raise SimulationFailed("the window does not open in the divider run")
    levels = {net: vdd if np.interp(falls[0], time, waves[f"v({net})"][late]) > vdd / 2 else 0.0
              for net in ("div", "st1", "st2")}
    log = session.run("window_noise", decks.window_noise(levels))
    window, summary = path_time_psd(session, log, time, {key: value[late] for key, value in waves.items()},
                                    WINDOW_PATH, "window_noise", FREF)
    say(f"window-open path runs took {clock.monotonic() - started:.1f} s with div {levels['div']:.3g} V, st1 "
        f"{levels['st1']:.3g} V, st2 {levels['st2']:.3g} V: {summary}; edge noise {window[0]:.3e} s^2/Hz at 10 kHz")
    return divider, window


def _on_grid(freq, psd):
    return np.exp(np.interp(np.log(OUTPUT_FREQ_HZ), np.log(freq), np.log(np.maximum(psd, 1e-300))))


def path_time_psd(session, log, time, waves, path, name, rate):
    """Timing PSD on OUTPUT_FREQ_HZ of an edge along a path, from a transient's slopes and the path's noise run."""
    vdd = session.vdd
    stages, parts, freq = [], [], None
    for index in range(1, len(path)):
        node, final = path[index]
        slope = edge_slope(time, waves[f"v({node})"], vdd / 2, "rise" if final else "fall")
        drive = abs(_print_value(log, f"drive{index}_a"))
        freq, psd = read_spectrum(session.folder / f"{name}_{index}.dat")
        stages.append((psd, drive, 0.5 * vdd / slope))
        parts.append(f"{node.split('.')[-1]} {slope * 1e-9:.2f} V/ns, {drive * 1e6:.1f} uA")
    return _on_grid(freq, edge_time_psd(freq, stages, rate)), "; ".join(parts)


def measure_latch(session, decks, vs, ipd_level, say):
    """Timing noise of the reference latch's set edge, which stops the discharge."""
    started = clock.monotonic()
    deck, vectors = decks.latch_transient("latch_edges", vs, ipd_level)
    session.run("latch_edges", deck)
    waves = read_wrdata(session.folder / "latch_edges.dat", vectors)
    late = waves["time"] > 0.8e-9
    log = session.run("latch_noise", decks.latch_noise(vs, ipd_level))
    latch, summary = path_time_psd(session, log, waves["time"][late], {key: value[late] for key, value in waves.items()},
                                   LATCH_PATH, "latch_noise", FREF)
    say(f"reference latch runs took {clock.monotonic() - started:.1f} s: {summary}; edge noise {latch[0]:.3e} "
        f"s^2/Hz at 10 kHz")
    return latch


def measure_buffer(session, decks, n, say):
    """Timing noise of the output buffer's rising edge, and of its corrector through the trim."""
    vdd = session.vdd
    period = 1 / (n * FREF)
    stop = 2.5e-9
    started = clock.monotonic()
    deck, vectors = decks.buffer_transient("buffer_edges", period, stop)
    session.run("buffer_edges", deck)
    waves = read_wrdata(session.folder / "buffer_edges.dat", vectors)
    late = waves["time"] > 1e-9
    vctl = float(np.mean(waves["v(xbuf.vctl)"][late]))
    log = session.run("buffer_noise", decks.buffer_noise(vctl))
    buffer, summary = path_time_psd(session, log, waves["time"][late], {key: value[late] for key, value in waves.items()},
                                    BUFFER_PATH, "buffer_noise", n * FREF)

    # Find how far the trim moves the duty
    duties = []
    for index, offset in enumerate((-TRIM_STEP_V, TRIM_STEP_V)):
        deck, trimmed = decks.buffer_transient(f"buffer_trim{index}", period, stop, vctl + offset)
        session.run(f"buffer_trim{index}", deck)
        forced = read_wrdata(session.folder / f"buffer_trim{index}.dat", trimmed)
        keep = forced["time"] > 1e-9
        duties.append(duty_cycle(forced["time"][keep], forced["v(out)"][keep], vdd / 2))
    duty_slope = (duties[1] - duties[0]) / (2 * TRIM_STEP_V)

    # Refer the corrector's noise to out, close the duty loop and turn it into an edge shift
    session.run("corrector_noise", decks.corrector_noise(vctl))
    freq, referred = read_spectrum(session.folder / "corrector_noise.dat", "inoise_spectrum")
    _, at_vctl = read_spectrum(session.folder / "corrector_noise.dat", "onoise_spectrum")
    loop_gain = corrector_loop_gain(referred, at_vctl, vdd, duty_slope)
    corrector = corrector_time_psd(_on_grid(freq, referred), vdd, period,
                                   np.interp(np.log(OUTPUT_FREQ_HZ), np.log(freq), loop_gain))
    crossing = freq[np.argmax(loop_gain < 1)] if np.any(loop_gain < 1) else freq[-1]
    say(f"buffer runs took {clock.monotonic() - started:.1f} s with vctl {vctl:.4f} V: {summary}; edge noise "
        f"{buffer[-1]:.3e} s^2/Hz at 125 MHz; trim moves the duty by {duty_slope * 100 * 1e-3:.4f} % a mV; "
        f"corrector {math.sqrt(np.interp(6, np.log10(freq), referred)) * 1e9:.2f} nV/rtHz at 1 MHz referred to out, "
        f"duty loop gain falls through 1 near {crossing / 1e6:.3g} MHz, {corrector[-1]:.3e} s^2/Hz at the edge "
        f"at 125 MHz")
    return buffer, corrector


def measure(session, presets, state, n, band, gain, vc, say=print, parameters=None):
    """The parameter file's noise section at a lock point, at the session's corner.

    Every figure is an estimate from simulated sensitivities and device noise, since ngspice's
    devices are silent in transient and it has no periodic noise analysis.
    """
    return measure_details(session, presets, state, n, band, gain, vc, say, parameters=parameters)[0]


def measure_details(session, presets, state, n, band, gain, vc, say=print, correlated=False, parameters=None):
    """The noise section and the figures behind it (ISF moments, Ipd, lock offset).

    parameters is the corner's loaded parameter file, whose C1, Ipd(vs), filter share and offset
    give the locked vs and the lock offset.

    state maps every internal node of the bias and the detector, the bias's ports and the detector's
    hit output to its level at the end of the model bench's bias run, taken with ref low; the decks
    start from it, since ngspice finds no free operating point of the enabled bias at -40 C.
    correlated adds a cross-check of the ring's S_phi that keeps the correlation between nodes,
    at the cost of one more noise analysis a bias point.
    """
    if n not in NSEL:
        raise NoiseError(f"N must be one of {sorted(NSEL)}, found {n!r}")
    for name, code in (("band", band), ("gain", gain)):
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code <= 15:
            raise NoiseError(f"{name} code must be a whole number from 0 to 15, found {code!r}")
    vc = _number(vc, "vc", positive=True)
    if vc >= session.vdd:
        raise NoiseError(f"vc {vc:.4f} V is not below vdd {session.vdd:.4f} V")
    for name in ("vlo", "vpivot", "vhi"):
        if name not in presets:
            raise NoiseError(f"presets lack {name}")
    if parameters is None:
        raise NoiseError("the lock offset needs the corner's parameter file")
    started = clock.monotonic()
    runs = session.runs
    temp_k = _corner_value(session, "temp") + 273.15
    say(f"noise at {session.corner}, N {n}, band {band}, gain {gain}, vc {vc:.4f} V; {NOTE}")
    decks = Decks(session, n, band, gain, vc, state)

    settle_bias(session, decks, say)
    reference_branch(session, decks, say)
    s_phi, ring = measure_ring(session, decks, n, say, correlated)

    # Scale the ring current's phase noise by the ring's measured dln f/dln I
    from model.ring import curve
    tuning = curve(parameters, band, gain)
    sensitivity = current_sensitivity(tuning.slope(vc) / tuning(vc), ring["sink_relative_per_v"])
    ring["ring_current_sensitivity"] = sensitivity
    ring["ring_current_unity_rad2_per_hz"] = ring.pop("ring_current_rad2_per_hz")
    say(f"ring current: Kvco/f {tuning.slope(vc) / tuning(vc):.4f} /V over the sink's "
        f"{ring['sink_relative_per_v']:.4f} /V gives dln f/dln I = {sensitivity:.3f}")
    if abs(ring["vpivot_v"] - presets["vpivot"]) > 0.02:
        say(f"vpivot on the bias is {ring['vpivot_v']:.4f} V against the preset {presets['vpivot']:.4f} V")
    detector, bias, ktc, figures = measure_detector(session, decks, vc, temp_k, parameters, say)
    divider, window = measure_divider(session, decks, n, say)
    latch = measure_latch(session, decks, figures["vs_lock_v"], figures["ipd_level_v"], say)
    buffer, corrector = measure_buffer(session, decks, n, say)
    inputs = {"detector": detector, "filter": ktc, "bias": bias, "divider": divider, "window": window, "latch": latch}
    ring_current = np.array(ring["ring_current_unity_rad2_per_hz"]) * sensitivity ** 2
    result = section(OUTPUT_FREQ_HZ, s_phi, inputs, ring_current, {"buffer": buffer, "corrector": corrector})
    say(f"noise took {clock.monotonic() - started:.1f} s in {session.runs - runs} ngspice runs")
    details = dict(ring)
    details.update(figures)
    return result, details


def main():
    parser = argparse.ArgumentParser(description="Noise section of the parameter file at one lock point.")
    parser.add_argument("--corner", default="tt", help="corner when SIGNOFF_HEADER is not set")
    parser.add_argument("--folder", help="run folder when SIGNOFF_DIR is not set (default build/noise/CORNER)")
    parser.add_argument("--params", required=True, help="parameter file for the presets, and for the jitter")
    parser.add_argument("--state", help="the bias run's end state that the model bench wrote (default "
                                        "bias_state_CORNER.json beside the parameter file)")
    parser.add_argument("--n", type=int, default=16)
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--gain", type=int, required=True)
    parser.add_argument("--vc", type=float, required=True)
    parser.add_argument("--output", help="JSON to write (default noise_CORNER.json in the run folder)")
    parser.add_argument("--correlated", action="store_true",
                        help="also estimate the ring with the correlation between its nodes kept")
    args = parser.parse_args()

    root = Path(__file__).resolve().parent.parent
    sys.path.insert(0, str(root))
    from model import analysis
    from model import params as model_params

    say = lambda text: print(f"noise: {text}", flush=True)  # noqa: E731
    data = json.loads(Path(args.params).read_text())
    state_path = Path(args.state or Path(args.params).with_name(f"bias_state_{data.get('corner')}.json"))
    try:
        state = json.loads(state_path.read_text())
        parameters = model_params.load(args.params)
        session = Session(args.corner, args.folder or root / "build" / "noise" / args.corner, say=say)
        noise, details = measure_details(session, data["presets_v"], state, args.n, args.band, args.gain, args.vc,
                                         say, args.correlated, parameters)
    except (OSError, json.JSONDecodeError) as error:
        say(f"failed: the bias state {state_path} cannot be read: {error}")
        return 1
    except (SimulationFailed, NoiseError, WaveformError, model_params.ParameterError) as error:
        say(f"failed: {error}")
        return 1

    # Compute the jitter on the given parameters with this noise
    jitter = jitter_shares(parameters, noise, args.n, args.band, args.gain, args.vc)
    output = Path(args.output or Path(session.folder) / f"noise_{session.corner}.json")
    write_result(output, session.corner, args.params, args.n, (args.band, args.gain, args.vc), noise, details, jitter)
    say(f"wrote {output}")
    for name, value in jitter.items():
        print(f"jitter_{name}_ps = {value:.4g}", flush=True)
    unity = jitter_shares(parameters, dict(noise, ring_current_rad2_per_hz=details["ring_current_unity_rad2_per_hz"]),
                          args.n, args.band, args.gain, args.vc)
    print(f"jitter_ring_current_unity_ps = {unity['ring_current']:.4g}", flush=True)
    if "ring_correlated_rad2_per_hz" in details:
        bound = jitter_shares(parameters, dict(noise, ring_rad2_per_hz=details["ring_correlated_rad2_per_hz"]),
                              args.n, args.band, args.gain, args.vc)
        print(f"jitter_ring_correlated_ps = {bound['ring']:.4g}", flush=True)
        print(f"jitter_total_correlated_ps = {bound['total']:.4g}", flush=True)
    total = jitter["total"] ** 2
    for name, value in jitter.items():
        if name != "total":
            print(f"share_{name}_pct = {100 * value ** 2 / total:.3g}", flush=True)
    return 0


def write_result(output, corner, params_path, n, codes, noise, details, jitter):
    """The JSON that tools/plot_noise.py reads: lock point, parameter file, noise section and jitter."""
    band, gain, vc = codes
    Path(output).write_text(json.dumps({"corner": corner, "params": str(Path(params_path).resolve()), "n": n,
                                        "band": band, "gain": gain, "vc": vc, "noise": noise, "figures": details,
                                        "jitter_ps": jitter}, indent=1) + "\n")
    return Path(output)


if __name__ == "__main__":
    sys.exit(main())
