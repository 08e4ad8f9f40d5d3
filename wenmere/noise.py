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

from wenmere.blocks import MeasurementError, instance, internal_nodes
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
C1_F = 200e-15
C2_F = 100e-15
CSC_F = 50e-15
NOTE = "estimate from ISF and .noise sensitivities; devices are silent in transient"
OPTIONS = [
    "* A 1 Tohm shunt on every node and a 1 nA abstol let runs through the fast edges, as in the",
    "* loop bench.",
    ".options method=trap abstol=1e-9 rshunt=1e12",
]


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


def section(freq, ring, inputs, note=True):
    """The parameter file's noise section, checked."""
    freq = _vector(freq, "noise frequencies", positive=True, increasing=True, minimum=2)
    if freq[0] > 1e4 or freq[-1] < 1.25e8:
        raise NoiseError(f"noise frequencies must span 1e4 to 1.25e8 Hz, span {freq[0]:.3g} to {freq[-1]:.3g}")
    result = {"freq_hz": freq.tolist(),
              "ring_rad2_per_hz": _vector(ring, "ring", nonnegative=True, length=freq.size).tolist(),
              "input_s2_per_hz": {}}
    for name in ("detector", "filter", "bias", "divider"):
        if name not in inputs:
            raise NoiseError(f"no {name} timing noise")
        result["input_s2_per_hz"][name] = _vector(inputs[name], name, nonnegative=True, length=freq.size).tolist()
    if note:
        result["note"] = NOTE
    return result


# Read ngspice noise output

def read_spectrum(path):
    """(freq, PSD) from a wrdata file of onoise_spectrum, which ngspice writes in units per root hertz."""
    try:
        waves = read_wrdata(path, ["onoise_spectrum"])
    except WaveformError as error:
        raise NoiseError(str(error)) from None
    freq = _vector(waves["time"], f"{path}: frequency", positive=True, increasing=True)
    return freq, _vector(waves["onoise_spectrum"], f"{path}: spectrum", nonnegative=True) ** 2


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

        # Every quiet node of the bias and the detector, as the settling run holds them
        self.bias_nodes = [f"xbias.{node}" for node in internal_nodes(self.netlist, "bias")] + list(BIAS_PORTS)
        self.detector_nodes = [f"xpd.{node}" for node in internal_nodes(self.netlist, "pd") if node != "q"] + ["hit"]
        self.state = held_state(state, self.bias_nodes + self.detector_nodes)
        self.settled = None

    def place(self, name, cell, nets):
        try:
            return instance(name, cell, self.netlist, nets)
        except MeasurementError as error:
            raise SimulationFailed(str(error)) from None

    def start(self, title):
        return [title] + self.session.includes() + ["", "vsupply vdd 0 {vdd}", ""]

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

    def ring(self, loads=True):
        pins = {"vdd": "vdd", "vss": "0", "vc": "vc", "vpivot": "vpivot", "ivco": "ivco"}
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
            self.place("xring", "ring", pins),
        ]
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
        lines = self.start(f"Ring {'kicked' if kicks else 'reference'} run at {self.session.corner}")
        lines += self.bias("0") + self.ring()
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

    def ring_noise(self, points, weights=None):
        """Noise current into the kicked node with the ring frozen at each bias point.

        The six ring nodes are held by sources, and vbot is held at its mean through 1 H, so its
        noise moves freely above a few hertz while its level is the running one. The stages are
        alike, so the other nodes take the kicked node's noise shifted by their delay. With weights
        (Gamma/q_max of each node at each point, in 1/fC), a chain of controlled sources also sums
        the six node currents so weighted, which keeps the correlation between nodes.
        """
        lines = self.start(f"Ring node noise at {self.session.corner}") + self.bias("0") + self.ring(loads=False)
        first = points[0]
        lines += ["", "* Hold the ring nodes and sense the kicked one"]
        lines += [f"vhold_{node} xring.{node} 0 dc {first[node]:.6f}" for node in RING_NODES]
        lines += [f"hsense sense 0 vhold_{KICKED_NODE} 1"]
        lines += ["* Hold the phases too, since their cross-coupled keepers form latches with no unique",
                  "* operating point while both ring nodes of a stage sit near mid-swing. The divider and",
                  "* buffer loads are left out for the same reason, as the held phases hide them from the ring."]
        lines += [f"vhold_{phase} {phase} 0 dc {first[phase]:.6f}" for phase in PHASES]
        lines += [f"vbot_level bot_level 0 dc {first['vbot']:.6f}", "lbot xring.vbot bot_level 1"]
        if weights is not None:
            lines += ["", "* Sum the node currents weighted by their sensitivity"]
            below = "0"
            for node in RING_NODES:
                lines += [f"hnode_{node} node_{node} 0 vhold_{node} 1",
                          f"eweight_{node} weighted_{node} {below} node_{node} 0 {weights[0][node]:.6e}"]
                below = f"weighted_{node}"
        lines += self.keep()
        lines += [""] + OPTIONS + [".control", "set wr_singlescale", "set wr_vecnames", "op",
                                   keep_print(self.keeping())]
        count = 0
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
        lines += [".endc", ".end", ""]
        return "\n".join(lines)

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

    def divider_transient(self, name, period, stop):
        lines = self.divider_common(f"Divider edges at N = {self.n}, {self.session.corner}")
        lines += [
            "",
            "* Ring phases from two inverters each, as the ring's output buffers",
            f"vckp_source ckp_source 0 pulse(0 {{vdd}} 100p 20p 20p {period / 2 - 20e-12:.6e} {period:.6e})",
            f"vckn_source ckn_source 0 pulse({{vdd}} 0 100p 20p 20p {period / 2 - 20e-12:.6e} {period:.6e})",
        ]
        for net in ("ckp", "ckn"):
            lines += [f"N{net}_n1 {net}_mid {net}_source 0 0 nmos_lvt l=20n nfin=4 $ as the ring's output buffer",
                      f"N{net}_p1 {net}_mid {net}_source vdd vdd pmos_lvt l=20n nfin=16 $ as the ring's output buffer",
                      f"N{net}_n2 {net} {net}_mid 0 0 nmos_lvt l=20n nfin=4 $ as the ring's output buffer",
                      f"N{net}_p2 {net} {net}_mid vdd vdd pmos_lvt l=20n nfin=16 $ as the ring's output buffer",
                      f"cw_{net}_mid {net}_mid 0 {{0.15f*cscale*wscale}}"]
        vectors = ["v(ckp)", "v(st0)", "v(st1)", "v(div)"]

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
        lines += [""] + OPTIONS + [".control", "set wr_singlescale", "set wr_vecnames", "op"]
        lines.append("print " + " ".join(f"i(vout_{stage})" for stage in DIVIDER_STAGES))
        for count, stage in enumerate(DIVIDER_STAGES, start=1):
            lines += noise_lines(f"v(sense_{stage})", "vckp", f"divider_noise_{stage}.dat", count)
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


def _rising_slope(time, values, level):
    """Mean slope in V/s at the rising crossings of level."""
    index = np.nonzero((values[:-1] < level) & (values[1:] >= level))[0]
    if index.size == 0:
        raise NoiseError("no rising edge")
    return float(np.mean((values[index + 1] - values[index]) / (time[index + 1] - time[index])))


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
    started = clock.monotonic()
    weights = None
    if correlated:
        weights = [{node: float(periodic(phases, gamma, [fraction - delays[node]])[0]) * 1e-15 for node in RING_NODES}
                   for fraction in fractions]
    log = session.run("ring_noise", decks.ring_noise(points, weights))
    ring_keep = kept_current(log, decks.keeping())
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


def measure_detector(session, decks, vc, temp_k, cscale, say):
    vdd = session.vdd
    started = clock.monotonic()
    log = session.run("detector_noise", decks.detector_noise("detector_noise", vc))
    keep_node, keep_amps = kept_current(log, decks.keeping())
    ipd = _print_value(log, "ipd_a")
    ipd_level = _print_value(log, "ipd_v")
    if not ipd > 0:
        raise SimulationFailed(f"Ipd at vs = {vc:.4f} V is {ipd:.3e} A")
    freq, total = read_spectrum(session.folder / "detector_noise.dat")
    session.run("detector_alone", decks.detector_noise("detector_alone", vc, ipd_level))
    _, alone = read_spectrum(session.folder / "detector_alone.dat")
    bias_psd = np.maximum(total - alone, 0.0)
    c1, c2 = C1_F * cscale, C2_F * cscale
    offset = (vdd - vc) * c1 / ipd
    detector = np.exp(np.interp(np.log(OUTPUT_FREQ_HZ), np.log(freq),
                                np.log(np.maximum(discharge_time_psd(freq, alone, ipd, offset), 1e-300))))
    bias = np.interp(np.log(OUTPUT_FREQ_HZ), np.log(freq), bias_psd) * (offset / ipd) ** 2
    ktc = ktc_time_psd(temp_k, c1, c2, ipd)
    say(f"detector runs took {clock.monotonic() - started:.1f} s: Ipd {ipd * 1e6:.3f} uA at vs = {vc:.4f} V, "
        f"lock offset {offset * 1e12:.1f} ps; Ipd noise at 10 kHz {math.sqrt(np.interp(4, np.log10(freq), total)) * 1e12:.3f} "
        f"pA/rtHz ({math.sqrt(np.interp(4, np.log10(freq), alone)) * 1e12:.3f} from the detector), at 1 GHz "
        f"{math.sqrt(np.interp(9, np.log10(freq), total)) * 1e12:.3f}; kT/C {ktc:.3e} s^2/Hz at {temp_k:.1f} K; "
        f"the kept bias nodes carry at most {abs(keep_amps) * 1e9:.3g} nA ({keep_node})")
    return detector, bias, np.full(OUTPUT_FREQ_HZ.size, ktc), {"ipd_a": ipd, "lock_offset_s": offset}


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
    slopes = {stage: _rising_slope(time, waves[f"v({stage})"][late], vdd / 2) for stage in DIVIDER_STAGES}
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
    divider = np.exp(np.interp(np.log(OUTPUT_FREQ_HZ), np.log(freq), np.log(np.maximum(total, 1e-300))))
    say(f"divider runs took {clock.monotonic() - started:.1f} s: " + "; ".join(parts)
        + f"; edge noise {divider[-1]:.3e} s^2/Hz at 125 MHz")
    return divider


def measure(session, presets, state, n, band, gain, vc, say=print):
    """The parameter file's noise section at a lock point, at the session's corner.

    Every figure is an estimate from simulated sensitivities and device noise, since ngspice's
    devices are silent in transient and it has no periodic noise analysis.
    """
    return measure_details(session, presets, state, n, band, gain, vc, say)[0]


def measure_details(session, presets, state, n, band, gain, vc, say=print, correlated=False):
    """The noise section and the figures behind it (ISF moments, Ipd, lock offset).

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
    started = clock.monotonic()
    runs = session.runs
    temp_k = _corner_value(session, "temp") + 273.15
    cscale = _corner_value(session, "cscale")
    say(f"noise at {session.corner}, N {n}, band {band}, gain {gain}, vc {vc:.4f} V; {NOTE}")
    decks = Decks(session, n, band, gain, vc, state)

    settle_bias(session, decks, say)
    s_phi, ring = measure_ring(session, decks, n, say, correlated)
    if abs(ring["vpivot_v"] - presets["vpivot"]) > 0.02:
        say(f"vpivot on the bias is {ring['vpivot_v']:.4f} V against the preset {presets['vpivot']:.4f} V")
    detector, bias, ktc, figures = measure_detector(session, decks, vc, temp_k, cscale, say)
    divider = measure_divider(session, decks, n, say)
    result = section(OUTPUT_FREQ_HZ, s_phi, {"detector": detector, "filter": ktc, "bias": bias, "divider": divider})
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
        session = Session(args.corner, args.folder or root / "build" / "noise" / args.corner, say=say)
        noise, details = measure_details(session, data["presets_v"], state, args.n, args.band, args.gain, args.vc,
                                         say, args.correlated)
    except (OSError, json.JSONDecodeError) as error:
        say(f"failed: the bias state {state_path} cannot be read: {error}")
        return 1
    except (SimulationFailed, NoiseError, WaveformError) as error:
        say(f"failed: {error}")
        return 1

    # Compute the jitter on the given parameters with this noise
    data["noise"] = noise
    parameters = model_params.from_dict(data, f"{args.params} with measured noise")
    jitter = analysis.jitter_ps(parameters, args.n, args.band, args.gain, args.vc)
    output = Path(args.output or Path(session.folder) / f"noise_{session.corner}.json")
    output.write_text(json.dumps({"corner": session.corner, "params": str(Path(args.params).resolve()), "n": args.n,
                                  "band": args.band, "gain": args.gain, "vc": args.vc, "noise": noise,
                                  "figures": details, "jitter_ps": jitter}, indent=1) + "\n")
    say(f"wrote {output}")
    for name, value in jitter.items():
        print(f"jitter_{name}_ps = {value:.4g}", flush=True)
    if "ring_correlated_rad2_per_hz" in details:
        data["noise"] = dict(noise, ring_rad2_per_hz=details["ring_correlated_rad2_per_hz"])
        bound = analysis.jitter_ps(model_params.from_dict(data, "correlated ring"), args.n, args.band, args.gain, args.vc)
        print(f"jitter_ring_correlated_ps = {bound['ring']:.4g}", flush=True)
        print(f"jitter_total_correlated_ps = {bound['total']:.4g}", flush=True)
    total = jitter["total"] ** 2
    for name, value in jitter.items():
        if name != "total":
            print(f"share_{name}_pct = {100 * value ** 2 / total:.3g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
