#!/usr/bin/env python3
"""Model bench."""
import argparse
import dataclasses
import json
import math
import re
import sys
import time as clock
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from wenmere.blocks import (MeasurementError, discharge_capacitance, full_ring_table, instance,  # noqa: E402
                            internal_nodes, least, least_margin, period_means, ramp_crossing, relative_sigma,
                            ring_position, settle_time, settled_mean, share_fit, subcircuit)
from wenmere.measure import WaveformError, crossings, read_wrdata  # noqa: E402
from wenmere.ring import reference_start as ring_reference_start  # noqa: E402
from wenmere.spice import Session, SimulationFailed, figures, with_mismatch  # noqa: E402

FREF = 250e6
TREF = 1 / FREF
DIVIDES = (12, 16, 20)
NSEL = {12: (0, 0), 16: (0, 1), 20: (1, 0)}
SEEDS = tuple(range(1, 11))
SEARCH_GAIN = 8
TABLE_GAINS = (0, 8, 15)
ENABLE = 10e-9
REF_DELAY = 1e-9
# The bias's fast start ends up to 1.03 us after enable at ss
BIAS_FLAT = 1.4e-6
RAMP_PERIODS = 24
SETTLE_LIMIT = 0.85e-6
PREFIX = 16e-9
HOLD_RELEASE = 2e-9
# 4 us: a draw whose bias falls to its low-current state from the held nodes was still moving
# 0.66 % in 200 ns at 2 us, and 0.06 % in 500 ns at 4 us (ss, seed 3 of the sign-off's draw)
MISMATCH_STOP = 4e-6
MISMATCH_WINDOW = 200e-9
MISMATCH_DRIFT = 0.002
MISMATCH_FILTER_F = 3e-12
# Nothing switches in the mismatch runs, and they read a settled current, which gear's damping
# does not move.
MISMATCH_STEPS = (("1n", "gear"), ("200p", "gear"), ("40p", "gear"))
LIMIT_CYCLES = 2500
TIMING_STEPS = ("2p", "1.5p", "2.5p")
# At ff the trap runs stop on the detector's precharge edge; gear damps that edge, and this run
# takes only slow quantities (presets, settling and the Ipd ramp), which the method does not move.
# With doubled wire loads at ff every step down to gear at 10 ps stops at the enable edge (ref_mid,
# 10.04 ns), and gear at 5 ps runs through in about 2 minutes. With Csc doubled (a planted fault)
# gear at 5 ps stops on the first reference edge at ff, and 2 ps runs through in under 5 minutes.
BIAS_STEPS = ("80p", "40p", ("40p", "gear"), ("10p", "gear"), ("5p", "gear"), ("2p", "gear"))
SPARE_PORTS = ("hit",)
DESIGN_MIRROR = 8
DESIGN_CSC = 50e-15
DESIGN_C1 = 200e-15
OPTIONS = [
    "* A 1 Tohm shunt on every node and a 1 nA abstol let runs through the reference edges.",
    ".options method=trap abstol=1e-9 rshunt=1e12",
]


def say(text):
    print(f"model: {text}", flush=True)


def figure(name, value, digits=4):
    if isinstance(value, float):
        print(f"{name} = {value:.{digits}g}", flush=True)
    else:
        print(f"{name} = {value}", flush=True)


class BenchFailed(RuntimeError):
    """A measurement that could not be made, so the bench gives no figure."""


# Build deck pieces

def buffers():
    return [
        "* Clock buffers",
        "* The inverter pair is the source impedance of every bench clock.",
        ".subckt bench_inverter_small a y vdd vss",
        "Nn y a vss vss nmos_lvt l=20n nfin=2 $ 2 fins: first stage off the source",
        "Np y a vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: first stage off the source",
        ".ends bench_inverter_small",
        ".subckt bench_inverter_large a y vdd vss",
        "Nn y a vss vss nmos_lvt l=20n nfin=6 $ 6 fins: drives a block input in about 20 ps",
        "Np y a vdd vdd pmos_lvt l=20n nfin=6 $ 6 fins: drives a block input in about 20 ps",
        ".ends bench_inverter_large",
        "",
    ]


def buffered(source, net, wire="1f"):
    return [
        f"x{net}_small {source} {net}_mid vdd 0 bench_inverter_small",
        f"cw_{net}_mid {net}_mid 0 {{0.15f*cscale*wscale}}",
        f"x{net}_large {net}_mid {net} vdd 0 bench_inverter_large",
        f"cw_{net} {net} 0 {{{wire}*cscale*wscale}}",
    ]


def pwl(points):
    words = [f"{when:.6e} {level}" for when, level in points]
    lines = []
    for start in range(0, len(words), 6):
        lines.append("+ " + " ".join(words[start:start + 6]))
    return lines


def pulse_edges(edges, stop, high="{vdd}"):
    """PWL points of a clock that rises at each source time and stays high for half a period."""
    points = [(0.0, 0)]
    for index, edge in enumerate(edges):
        following = edges[index + 1] if index + 1 < len(edges) else stop + TREF
        width = min(TREF / 2, (following - edge) / 2)
        points += [(edge - 10e-12, 0), (edge + 10e-12, high), (edge + width - 10e-12, high), (edge + width + 10e-12, 0)]
    return points


def ring_load_note():
    return "* The ring's ivco input is a 14-fin diode at 40 nm, copied here as the bias's load."


class Bench:
    """One corner's block runs, in the session's run folder."""

    def __init__(self, session, say=say):
        self.session = session
        self.say = say
        self.netlist_text = Path(session.netlist).read_text()
        self.vdd = session.vdd
        self.folder = Path(session.folder)

    def start(self, title, netlist=None):
        return [title] + self.session.includes(netlist) + [""] + buffers() + ["vsupply vdd 0 {vdd}", ""]

    def place(self, name, cell, nets):
        try:
            return instance(name, cell, self.netlist_text, nets, SPARE_PORTS)
        except MeasurementError as error:
            raise BenchFailed(str(error)) from None

    def run(self, name, lines):
        started = clock.monotonic()
        log = self.session.run(name, "\n".join(lines) + "\n")
        return log, clock.monotonic() - started

    def run_steps(self, name, lines, steps):
        """Run a deck whose tran line holds STEP, trying each step limit until one passes.

        A run that stops on a time step too small is tried again with the next limit, because one
        limit can stop on a clock edge where its neighbours pass.
        """
        for attempt, choice in enumerate(steps):
            step, method = choice if isinstance(choice, tuple) else (choice, "trap")
            deck = [line.replace(" STEP", f" {step}").replace("method=trap", f"method={method}") for line in lines]
            try:
                return self.run(name, deck)
            except SimulationFailed as error:
                if "timestep too small" not in str(error).lower() or attempt == len(steps) - 1:
                    raise
                self.say(f"{name} stopped on a time step too small with {method} integration and steps of at "
                         f"most {step}; running it again")

    # Bias: presets, settling and Ipd(vs)

    def bias(self):
        vdd = self.vdd
        grid = lambda time: REF_DELAY + TREF * math.ceil((time - REF_DELAY) / TREF)  # noqa: E731
        ramp_start = grid(ENABLE + BIAS_FLAT)
        ramp_top = ramp_start + TREF
        ramp_end = ramp_top + RAMP_PERIODS * TREF
        stop = ramp_end + 2 * TREF
        top, bottom, hold = vdd - 0.05, 0.1, 0.6 * vdd
        nodes = internal_nodes(self.netlist_text, "bias")
        lines = self.start(f"Bias and detector current at {self.session.corner}")
        lines += [
            "* Enable the bias after 10 ns, reference on its own buffer",
            f"ven en 0 pwl(0 0 {ENABLE:.6e} 0 {ENABLE + 20e-12:.6e} {{vdd}})",
            f"vref_source ref_source 0 pulse(0 {{vdd}} {REF_DELAY:.6e} 20p 20p {TREF / 2 - 20e-12:.6e} {TREF:.6e})",
        ]
        lines += buffered("ref_source", "ref")
        lines += [
            self.place("xbias", "bias", {"vdd": "vdd", "vss": "0", "en": "en", "ref": "ref", "ipd": "ipd",
                                         "ivco": "ivco", "vlo": "vlo", "vpivot": "vpivot", "vhi": "vhi"}),
            ring_load_note(),
            "Nring_ivco ivco ivco vdd vdd pmos_lvt l=40n nfin=14 $ 14 fins at 40 nm: the ring's ivco diode",
            "",
            "* Hold the detector in evaluate with its reference low, and force vs",
            "* One precharge pulse clears the latches, so the output device sinks from vs for the whole run.",
            self.place("xpd", "pd", {"vdd": "vdd", "vss": "0", "ref": "0", "phe": "vdd", "php": "php",
                                     "ipd": "ipd", "vs": "vs"}),
            "vphp_source php_source 0 pwl(0 {vdd} 2n {vdd} 2.02n 0)",
        ] + buffered("php_source", "php", "0.15f") + [
            "vforce vs 0 pwl(",
        ]
        lines += pwl([(0.0, f"{hold:.4f}"), (ramp_start, f"{hold:.4f}"), (ramp_start + 1e-9, f"{top:.4f}"),
                      (ramp_top, f"{top:.4f}"), (ramp_end, f"{bottom:.4f}"), (ramp_end + 1e-9, f"{hold:.4f}"),
                      (stop, f"{hold:.4f}")])
        lines[-1] += ")"
        lines += [f"cw_{net} {net} 0 {{{load}*cscale*wscale}}" for net, load in
                  (("ipd", "1f"), ("ivco", "1f"), ("vlo", "0.15f"), ("vpivot", "0.15f"), ("vhi", "0.15f"))]
        vectors = ["v(vs)", "i(vforce)", "v(vlo)", "v(vpivot)", "v(vhi)"]
        # The detector's nodes in evaluate, as the mismatch runs start from them
        # The spare hit output is held too: left free, the operating point of some seeds put it at
        # 0.05 V with hitb at 0 V, and the first time point could not pull it up (ff, seed 6).
        held = ([f"xpd.{node}" for node in internal_nodes(self.netlist_text, "pd")]
                + ["xpd_hit", "php_mid", "php"])
        saved = (vectors + ["v(ipd)", "v(ivco)"] + [f"v(xbias.{node})" for node in nodes]
                 + [f"v({node})" for node in held])
        lines += OPTIONS + [".control", "set wr_singlescale", "set wr_vecnames", f"save {' '.join(saved)}",
                            f"tran 10p {stop:.6e} 0 STEP",
                            f"wrdata bias.dat {' '.join(vectors)}"]
        state = ["ipd", "ivco", "vlo", "vpivot", "vhi"] + [f"xbias.{node}" for node in nodes]
        for index, node in enumerate(state + held):
            lines.append(f"meas tran state_{index} find v({node}) at={stop - 1e-12:.6e}")
        lines += [".endc", ".end"]
        self.say(f"bias run: enable at {ENABLE * 1e9:.0f} ns, vs held at {hold:.3f} V to {ramp_start * 1e6:.3f} us, "
                 f"then ramped from {top:.3f} to {bottom:.3f} V over {RAMP_PERIODS} reference periods")
        log, wall = self.run_steps("bias", lines, BIAS_STEPS)
        found = figures(log)
        missing = [node for index, node in enumerate(state + held) if f"state_{index}" not in found]
        if missing:
            raise BenchFailed(f"bias run gave no end value for {', '.join(missing)}")
        self.bias_state = {node: found[f"state_{index}"] for index, node in enumerate(state)}
        self.detector_state = {node: found[f"state_{index + len(state)}"] for index, node in enumerate(held)}
        self.bias_stop = stop

        waves = read_wrdata(self.folder / "bias.dat", vectors)
        time = waves["time"]
        current = -waves["i(vforce)"]

        # Average each reference period from enable to the ramp
        starts = np.arange(grid(ENABLE), ramp_start - TREF / 2, TREF)
        means = period_means(time, current, starts, TREF)
        final = float(means[-25:].mean())
        if not final > 0:
            raise BenchFailed(f"Ipd at {hold:.3f} V is {final * 1e6:.3f} uA after the flat part")
        settle = settle_time(starts, means, final, 0.01) - ENABLE
        if settle > SETTLE_LIMIT:
            raise BenchFailed(f"Ipd settles in {settle * 1e9:.0f} ns, beyond the {SETTLE_LIMIT * 1e9:.0f} ns "
                              f"that this run can judge")
        window = (time >= ramp_start - 100e-9) & (time <= ramp_start)
        presets = {name: float(np.mean(waves[f"v({name})"][window])) for name in ("vlo", "vpivot", "vhi")}
        if not presets["vlo"] < presets["vpivot"] < presets["vhi"]:
            raise BenchFailed(f"presets out of order: {presets}")

        # Read Ipd(vs) on the ramp, one point a period
        starts = ramp_top + TREF * np.arange(RAMP_PERIODS)
        ipd = period_means(time, current, starts, TREF)
        vs = period_means(time, waves["v(vs)"], starts, TREF)
        order = np.argsort(vs)
        vs, ipd = vs[order], ipd[order]
        if np.any(np.diff(vs) <= 0) or np.any(ipd <= 0):
            raise BenchFailed("Ipd(vs) from the ramp is not a usable table")
        self.say(f"bias run took {wall:.1f} s: Ipd {final * 1e6:.3f} uA with vs at {hold:.3f} V, settled to 1% "
                 f"{settle * 1e9:.0f} ns after enable")
        self.say("presets vlo {vlo:.4f} V, vpivot {vpivot:.4f} V, vhi {vhi:.4f} V".format(**presets))
        self.say("Ipd(vs): " + ", ".join(f"{volts:.3f} V {amps * 1e6:.2f} uA" for volts, amps in
                                          zip(vs[::4], ipd[::4])))
        self.presets = presets
        self.settle = settle
        self.ipd_table = (vs, ipd)
        return presets, settle, (vs, ipd)

    def noise_state(self):
        """The bias run's end as the noise decks take it: the bias, its ports, the detector and its hit output."""
        state = dict(self.bias_state)
        state.update({node: level for node, level in self.detector_state.items() if node.startswith("xpd.")})
        state["hit"] = self.detector_state["xpd_hit"]
        return state

    # Detector, filter, phases and divider on a clean ring clock

    def timing_deck(self, name, n, band, gain, with_ring, release=None, edges=(), stop=PREFIX):
        """Bias, detector, filter, phase generator and divider, clocked at exactly N times the reference.

        cal holds vc at vpivot until release, and the detector's reference rises only at the given
        source times, so a run without edges shows full discharges. A deck with the same arguments up
        to release starts identically, so the divider's phase found in one run holds in the next.
        """
        vdd, period = self.vdd, TREF / n
        lines = self.start(f"Detector and filter timing at N = {n}, {self.session.corner}")
        lines += [
            "* Reference for the bias, every period",
            f"vref_source ref_source 0 pulse(0 {{vdd}} {REF_DELAY:.6e} 20p 20p {TREF / 2 - 20e-12:.6e} {TREF:.6e})",
        ]
        lines += buffered("ref_source", "ref")
        lines += ["", "* Reference for the detector, at planned edges only", "vpdref_source pdref_source 0 pwl("]
        lines += pwl(pulse_edges(list(edges), stop) + [(stop + TREF, 0)])
        lines[-1] += ")"
        lines += buffered("pdref_source", "pdref")
        lines += [
            "",
            "* Ring clock at N times the reference",
            f"vckp_source ckp_source 0 pulse(0 {{vdd}} 100p 20p 20p {period / 2 - 20e-12:.6e} {period:.6e})",
            f"vckn_source ckn_source 0 pulse({{vdd}} 0 100p 20p 20p {period / 2 - 20e-12:.6e} {period:.6e})",
        ]
        lines += buffered("ckp_source", "ckp") + buffered("ckn_source", "ckn")
        fall = release if release is not None else stop + TREF
        select = NSEL[n]
        lines += [
            "",
            "* Logic levels",
            f"vcal cal 0 pwl(0 {{vdd}} {fall:.6e} {{vdd}} {fall + 20e-12:.6e} 0)",
            "vcalsel0 calsel0 0 {vdd}",
            "",
            self.place("xbias", "bias", {"vdd": "vdd", "vss": "0", "en": "vdd", "ref": "ref", "ipd": "ipd",
                                         "ivco": "ivco", "vlo": "vlo", "vpivot": "vpivot", "vhi": "vhi"}),
            self.place("xpd", "pd", {"vdd": "vdd", "vss": "0", "ref": "pdref", "phe": "phe", "php": "php",
                                     "ipd": "ipd", "vs": "vs"}),
            self.place("xmssf", "mssf", {"vdd": "vdd", "vss": "0", "vs": "vs", "vc": "vc", "pht": "pht",
                                         "phtb": "phtb", "cal": "cal", "calsel1": "0", "calsel0": "calsel0",
                                         "vlo": "vlo", "vpivot": "vpivot", "vhi": "vhi"}),
            self.place("xdivider", "divider", {"vdd": "vdd", "vss": "0", "ckp": "ckp", "ckn": "ckn",
                                               "nsel1": "vdd" if select[0] else "0",
                                               "nsel0": "vdd" if select[1] else "0",
                                               "div": "div", "div4": "div4", "st0": "st0", "st1": "st1",
                                               "st2": "st2"}),
            self.place("xnocgen", "nocgen", {"vdd": "vdd", "vss": "0", "div": "div", "st0": "st0", "st1": "st1",
                                             "st2": "st2", "phe": "phe", "php": "php", "pht": "pht",
                                             "phtb": "phtb"}),
        ]
        if with_ring:
            pins = {"vdd": "vdd", "vss": "0", "vc": "vc", "vpivot": "vpivot", "ivco": "ivco", "en": "vdd",
                    "ref": "ref"}
            for bit in range(4):
                pins[f"band{bit}"] = "vdd" if (band >> bit) & 1 else "0"
                pins[f"gain{bit}"] = "vdd" if (gain >> bit) & 1 else "0"
            for phase in ("p1", "p2", "p3", "n1", "n2", "n3"):
                pins[phase] = f"ring_{phase}"
                lines.append(f"cw_ring_{phase} ring_{phase} 0 {{1f*cscale*wscale}}")
            lines += ["* The ring runs free here, as the load on vc and ivco, its reference settled as the start step",
                      "* leaves it.", self.place("xring", "ring", pins)]
            lines += ring_reference_start(self.session, self.say)
        else:
            lines += [ring_load_note(),
                      "Nring_ivco ivco ivco vdd vdd pmos_lvt l=40n nfin=14 $ 14 fins at 40 nm: the ring's ivco diode"]
        lines += [f"cw_{net} {net} 0 {{{load}*cscale*wscale}}" for net, load in
                  (("vs", "1f"), ("vc", "1f"), ("ipd", "1f"), ("ivco", "1f"), ("div", "2f"), ("div4", "2f"),
                   ("vlo", "0.15f"), ("vpivot", "0.15f"), ("vhi", "0.15f"), ("phe", "0.15f"), ("php", "0.15f"),
                   ("pht", "0.15f"), ("phtb", "0.15f"), ("st0", "0.15f"), ("st1", "0.15f"), ("st2", "0.15f"))]

        # Start the bias where the bias run ended, in the same reference phase
        # The run starts from these nodes and zero elsewhere (uic), so every run starts alike whether or
        # not the whole deck has an operating point.
        start = {"vdd": vdd}
        start.update(self.bias_state)
        start.update({"vs": vdd, "vc": self.presets["vpivot"]})
        start.update({"ref_mid": vdd, "ref": 0.0, "pdref_mid": vdd, "pdref": 0.0, "ckp_mid": vdd, "ckp": 0.0,
                      "ckn_mid": 0.0, "ckn": vdd})
        words = [f"v({node})={value:.6g}" for node, value in start.items()]
        lines += [".ic " + " ".join(words[index:index + 4]) for index in range(0, len(words), 4)]

        # Hold the Ipd filter at its settled value while the detector's stack charges
        # The OSDI devices start from no charge under uic, and the sink stack's channel charge
        # couples through its 6 pF of gate into the filtered ipd node: unheld, ipd rose 37 mV in
        # 100 ps at tt and the window current doubled for the rest of the run.
        lines += [
            f".model bench_release sw vt={vdd / 2:g} vh={vdd / 10:g} ron=10 roff=1e12",
            f"vrelease release 0 pwl(0 {vdd:g} {HOLD_RELEASE:.6e} {vdd:g} {HOLD_RELEASE + 20e-12:.6e} 0)",
        ]
        for index, node in enumerate(("ipd", "xbias.vgate")):
            if node not in self.bias_state:
                raise BenchFailed(f"the bias run kept no settled value of {node} to hold")
            lines += [f"vhold{index} hold{index} 0 {self.bias_state[node]:.6g}",
                      f"shold{index} {node} hold{index} release 0 bench_release"]
        vectors = ["v(ckp)", "v(div)", "v(phe)", "v(pht)", "v(php)", "v(vs)", "v(vc)", "v(pdref)"]
        lines += OPTIONS + [".control", "set wr_singlescale", "set wr_vecnames", f"save {' '.join(vectors)}",
                            f"tran 1p {stop:.6e} 0 STEP uic", f"wrdata {name}.dat {' '.join(vectors)}", ".endc",
                            ".end"]
        log, wall = self.run_steps(name, lines, TIMING_STEPS)
        waves = read_wrdata(self.folder / f"{name}.dat", vectors)
        if waves["time"][-1] < 0.999 * stop:
            raise BenchFailed(f"{name} stopped at {waves['time'][-1] * 1e9:.3f} ns")
        return waves, wall

    def cycles(self, waves, n):
        """Each divider cycle that follows a full count of N, with its phase edges."""
        vdd, time = self.vdd, waves["time"]
        edge = lambda name, kind: crossings(time, waves[f"v({name})"], vdd / 2, kind)  # noqa: E731
        ring, divs = edge("ckp", "rise"), edge("div", "rise")
        phe_rise, phe_fall = edge("phe", "rise"), edge("phe", "fall")
        pht_rise, pht_fall = edge("pht", "rise"), edge("pht", "fall")
        php_rise, refs = edge("php", "rise"), edge("pdref", "rise")
        found = []
        for index in range(1, len(divs)):
            counted = np.count_nonzero((ring > divs[index - 1]) & (ring <= divs[index]))
            if counted != n:
                continue
            start = divs[index]
            after = lambda edges, when: edges[edges > when][0] if np.any(edges > when) else None  # noqa: E731
            cycle = {"div": start}

            # Allow the window to open up to half a ring cycle ahead of div, since both come from one flop
            cycle["phe_rise"] = after(phe_rise, start - TREF / (2 * n))
            cycle["phe_fall"] = after(phe_fall, cycle["phe_rise"]) if cycle["phe_rise"] else None
            cycle["pht_rise"] = after(pht_rise, cycle["phe_fall"]) if cycle["phe_fall"] else None
            cycle["pht_fall"] = after(pht_fall, cycle["pht_rise"]) if cycle["pht_rise"] else None
            cycle["php_rise"] = after(php_rise, cycle["pht_fall"]) if cycle["pht_fall"] else None
            if any(value is None for value in cycle.values()) or cycle["php_rise"] > start + TREF:
                continue

            # Drop a cycle whose transfer ends after the run's last ring edge, since its ring cycle is
            # not closed (the last cycle of the 16 ns run at ss_cold)
            if not np.any(ring > cycle["pht_fall"]):
                continue
            inside = refs[(refs > start) & (refs < start + TREF)]
            cycle["ref"] = float(inside[0]) if len(inside) else None
            found.append(cycle)
        return ring, found

    def phases(self, n, band, gain, with_ring):
        """Window, transfer and divider timing from full discharges with vc held at vpivot."""
        name = f"phases{n}"
        waves, wall = self.timing_deck(name, n, band, gain, with_ring)
        ring, found = self.cycles(waves, n)
        if not found:
            raise BenchFailed(f"{name}: no complete divider cycle after a full count of {n}")
        time, vs = waves["time"], waves["v(vs)"]
        vs_table, ipd_table = self.ipd_table
        results = {"open": [], "close": [], "transfer": [], "divider": [], "c1": [], "vs_end": []}
        for cycle in found:
            results["open"].append(cycle["phe_rise"] - cycle["div"])
            results["close"].append(ring_position(ring, cycle["div"], cycle["phe_fall"]))
            results["transfer"].append(ring_position(ring, cycle["div"], cycle["pht_fall"]))
            clocked = ring[ring <= cycle["div"]][-1]
            results["divider"].append(cycle["div"] - clocked)
            top = float(np.interp(cycle["phe_rise"] - 5e-12, time, vs))
            end = float(np.interp(cycle["pht_rise"] - 5e-12, time, vs))
            upper = min(top - 0.05, vs_table[-1])
            lower = max(end + 0.05, vs_table[0])
            results["vs_end"].append(end)
            results["c1"].append(discharge_capacitance(time, vs, upper, lower, vs_table, ipd_table,
                                                       cycle["phe_rise"], cycle["pht_rise"]))
        close = self._same_cycle(results["close"], f"{name} window close")
        transfer = self._same_cycle(results["transfer"], f"{name} transfer")
        summary = {
            "open_delay_s": float(np.mean(results["open"])),
            "close": close,
            "transfer": transfer,
            "divider_delay_s": float(np.mean(results["divider"])),
            "c1_f": float(np.mean(results["c1"])),
            "vs_end_v": float(np.min(results["vs_end"])),
            "last_div": found[-1]["div"],
            "window_s": float(np.mean([cycle["phe_fall"] - cycle["phe_rise"] for cycle in found])),
        }
        self.say(f"{name} took {wall:.1f} s over {len(found)} cycle(s): window opens "
                 f"{summary['open_delay_s'] * 1e12:.1f} ps after div, lasts {summary['window_s'] * 1e9:.3f} ns, "
                 f"closes {close['delay_s'] * 1e12:.1f} ps after ring edge {close['cycles']}, transfer ends "
                 f"{transfer['delay_s'] * 1e12:.1f} ps after ring edge {transfer['cycles']}, divider delay "
                 f"{summary['divider_delay_s'] * 1e12:.1f} ps, C1 {summary['c1_f'] * 1e15:.1f} fF, "
                 f"lowest vs {summary['vs_end_v']:.3f} V")
        return summary

    @staticmethod
    def _same_cycle(positions, what):
        counts = {cycles for cycles, _ in positions}
        if len(counts) != 1:
            raise BenchFailed(f"{what} falls after different ring edges in different cycles: {sorted(counts)}")
        return {"cycles": counts.pop(), "delay_s": float(np.mean([delay for _, delay in positions]))}

    def detector(self, n, band, gain, phases, differences=(0.15, -0.2, 0.1, -0.1, 0.25, 0.0)):
        """Latch delay, share, switch charge and hold droop from planned reference edges.

        The run repeats the phase run up to the release of cal, so its divider edges fall where that
        run found them. Each planned edge aims vs at a chosen distance from the predicted vc.
        """
        vdd = self.vdd
        vs_table, ipd_table = self.ipd_table
        c1, share_guess = phases["c1_f"], 2.0 / 3.0
        first = phases["last_div"] + TREF
        lowest = phases["vs_end_v"] + 0.15
        vc = self.presets["vpivot"]
        edges = []
        for index, difference in enumerate(differences):
            target = min(max(vc + difference, lowest, vs_table[0]), vdd - 0.15)
            grid = np.linspace(target, min(vdd, vs_table[-1]), 101)
            discharge = c1 * np.trapezoid(1.0 / np.interp(grid, vs_table, ipd_table), grid)
            edges.append(first + index * TREF + phases["open_delay_s"] + discharge - 25e-12)
            vc += share_guess * (target - vc)
        stop = first + len(differences) * TREF + 0.5e-9
        name = f"detector{n}"
        self.say(f"{name}: {len(edges)} planned reference edges from {first * 1e9:.3f} ns, cal released there")
        waves, wall = self.timing_deck(name, n, band, gain, True, release=first, edges=edges, stop=stop)
        ring, found = self.cycles(waves, n)
        time, vs, vc = waves["time"], waves["v(vs)"], waves["v(vc)"]
        found = [cycle for cycle in found if cycle["div"] > first - TREF / 4]
        if not found or abs(found[0]["div"] - first) > TREF / (2 * n):
            raise BenchFailed(f"{name}: the divider edges moved from the phase run's, so the plan is void")
        latches, differences_seen, steps, slopes = [], [], [], []
        for index, cycle in enumerate(found):
            ref = cycle["ref"]
            top = float(np.interp(cycle["phe_rise"] - 5e-12, time, vs))
            end = float(np.interp(cycle["pht_rise"] - 5e-12, time, vs))
            if ref is not None and cycle["phe_rise"] + 80e-12 < ref < cycle["phe_fall"] - 80e-12 and top - end > 0.12:
                opened = ramp_crossing(time, vs, top - 0.02, max(top - 0.08, end + 0.03), top,
                                       cycle["phe_rise"] - 50e-12, ref)
                stopped = ramp_crossing(time, vs, min(end + 0.08, top - 0.03), end + 0.02, end,
                                        cycle["phe_rise"], ref + 300e-12)
                latches.append((stopped - opened) - (ref - cycle["phe_rise"]))
            before = float(np.interp(cycle["pht_rise"] - 5e-12, time, vc))
            after = float(np.interp(cycle["pht_fall"] + 60e-12, time, vc))
            differences_seen.append(end - before)
            steps.append(after - before)
            if index + 1 < len(found):
                start, finish = cycle["pht_fall"] + 60e-12, found[index + 1]["pht_rise"] - 5e-12
                slopes.append((np.interp(finish, time, vc) - np.interp(start, time, vc)) / (finish - start))
        if len(latches) < 3:
            raise BenchFailed(f"{name}: only {len(latches)} reference edge(s) fell well inside the window")
        if not slopes:
            raise BenchFailed(f"{name}: no hold interval between two transfers")
        share, offset = share_fit(differences_seen, steps)
        result = {"latch_delay_s": float(np.mean(latches)), "share": share, "offset_v": offset,
                  "leak_v_per_s": float(np.mean(slopes))}
        self.say(f"{name} took {wall:.1f} s: latch delay {result['latch_delay_s'] * 1e12:.1f} ps "
                 f"(from {len(latches)} edges, {min(latches) * 1e12:.1f} to {max(latches) * 1e12:.1f} ps), share "
                 f"{share:.4f} from {len(steps)} transfers over vs - vc of {min(differences_seen):+.3f} to "
                 f"{max(differences_seen):+.3f} V, switch step {offset * 1e3:+.3f} mV, hold droop "
                 f"{result['leak_v_per_s'] * TREF * 1e3:+.4f} mV a cycle")
        return result

    # Ipd mismatch over fixed seeds

    def _switch_side(self, plate):
        """The node that the NMOS switch gated by ref joins to a plate of Csc."""
        _, body = subcircuit(self.netlist_text, "bias")
        found = []
        for line in body:
            words = line.split()
            if words[0][0].lower() != "n" or len(words) < 6 or words[2].lower() != "ref":
                continue
            drain, source, model = words[1].lower(), words[3].lower(), words[5].lower()
            if model.startswith("nmos") and plate in (drain, source):
                found.append(source if drain == plate else drain)
        if len(found) != 1:
            raise BenchFailed(f"expected one NMOS switch gated by ref on {plate} in the bias, found {len(found)}")
        return found[0]

    def mismatch(self, seeds=SEEDS):
        """Ipd and the bias-to-detector ratio over seeds, with the switched capacitor as its mean current.

        Csc is swapped for the resistor 1/(Csc fref) from its top plate to the far side of the switch
        that ref turns on, and ref is held low, so the resistor carries the mean current of the switched
        reference through the other switch. Each seed starts from an operating point with every node
        of the bias and the detector held where the bias run ended (.ic without uic), where the
        detector is in evaluate with its reference low, and runs MISMATCH_STOP once the nodes are
        let go, so that the seed's offsets settle through the amplifier loop and the Ipd filter. The
        free operating point with en high, which ngspice cannot find at ff, is not needed, and no
        edge falls in the run. Ipd is read on the vs source, forced at vpivot, over the last
        MISMATCH_WINDOW; the window before it must agree within MISMATCH_DRIFT.
        """
        # Take the bias's own Csc, not the ring reference's
        whole = self.netlist_text
        block = re.search(r"(?ims)^\.subckt\s+bias\s.*?^\.ends\b[^\n]*$", whole)
        if not block:
            raise BenchFailed("no bias subcircuit in the netlist")
        text = block.group(0)
        pattern = re.compile(r"(?im)^(Csc)\s+(\S+)\s+(\S+)\s+\{?([^}\s$]+)\}?(.*)$")
        matches = pattern.findall(text)
        if len(matches) != 1:
            raise BenchFailed(f"expected one Csc in the bias, found {len(matches)}")
        top, bottom, value = matches[0][1].lower(), matches[0][2].lower(), matches[0][3]
        far = self._switch_side(top)
        text = pattern.sub(lambda match: f"Rsc_mean {match[2]} {far} {{1/(({value})*{FREF:.6g})}}", text)
        self.say(f"mismatch: Csc ({top} to {bottom}) taken as 1/(Csc fref) from {top} to {far}")

        # Shorten the Ipd filter, whose 60 pF would leave half of a seed's offset unsettled at the stop
        filter_pattern = re.compile(r"(?im)^(Cfilter)\s+(\S+)\s+(\S+)\s+.*$")
        if len(filter_pattern.findall(text)) != 1:
            raise BenchFailed("expected one Cfilter in the bias")
        text = filter_pattern.sub(lambda match: f"Cfilter {match[2]} {match[3]} {{{MISMATCH_FILTER_F:.3g}*cscale}}", text)
        self.say(f"mismatch: Cfilter taken as {MISMATCH_FILTER_F * 1e12:g} pF, which keeps its DC levels")
        text = whole[:block.start()] + text + whole[block.end():]
        vdd = self.vdd
        start = {"vdd": vdd, "vs": self.presets["vpivot"]}
        start.update(self.bias_state)
        start.update(self.detector_state)
        last, before = MISMATCH_STOP - MISMATCH_WINDOW, MISMATCH_STOP - 2 * MISMATCH_WINDOW
        results = {}
        for seed in (None,) + tuple(seeds):
            name = "mismatch_nominal" if seed is None else f"mismatch_seed{seed}"
            cells = self.folder / f"{name}.spice"
            cells.write_text(text if seed is None else with_mismatch(text, seed, only={"bias", "pd"}))
            lines = self.start(f"Ipd mismatch, {'nominal' if seed is None else f'seed {seed}'}", netlist=cells)
            lines += [
                self.place("xbias", "bias", {"vdd": "vdd", "vss": "0", "en": "vdd", "ref": "0", "ipd": "ipd",
                                             "ivco": "ivco", "vlo": "vlo", "vpivot": "vpivot", "vhi": "vhi"}),
                "Nring_ivco ivco ivco vdd vdd pmos_lvt l=40n nfin=14 $ 14 fins at 40 nm: the ring's ivco diode",
                self.place("xpd", "pd", {"vdd": "vdd", "vss": "0", "ref": "0", "phe": "vdd", "php": "php",
                                         "ipd": "ipd", "vs": "vs"}),
                "vphp_source php_source 0 0",
            ] + buffered("php_source", "php", "0.15f") + [
                f"vforce vs 0 {self.presets['vpivot']:.6f}",
            ]
            words = [f"v({node})={level:.6g}" for node, level in start.items()]
            lines += [".ic " + " ".join(words[index:index + 4]) for index in range(0, len(words), 4)]
            lines += OPTIONS + [".control", "save i(vforce) @r.xbias.rsc_mean[i]",
                                f"tran 1p {MISMATCH_STOP:.6e} 0 STEP",
                                f"meas tran force_a avg i(vforce) from={last:.6e} to={MISMATCH_STOP:.6e}",
                                f"meas tran before_a avg i(vforce) from={before:.6e} to={last:.6e}",
                                f"meas tran isc_a avg @r.xbias.rsc_mean[i] from={last:.6e} to={MISMATCH_STOP:.6e}",
                                "let ipd_a = -force_a", "let ipd_before_a = -before_a",
                                "print ipd_a ipd_before_a isc_a", ".endc", ".end"]
            log, _ = self.run_steps(name, lines, MISMATCH_STEPS)
            found = figures(log)
            if any(key not in found for key in ("ipd_a", "ipd_before_a", "isc_a")):
                raise BenchFailed(f"{name}: the run printed no Ipd or reference current")
            try:
                ipd = settled_mean(found["ipd_a"], found["ipd_before_a"], MISMATCH_DRIFT)
            except MeasurementError as error:
                raise BenchFailed(f"{name}: Ipd over the last two {MISMATCH_WINDOW * 1e9:.0f} ns windows: {error}")
            results[seed] = (ipd, abs(found["isc_a"]))
        nominal, reference = results.pop(None)
        if not 4 < nominal / reference < 16:
            raise BenchFailed(f"nominal Ipd {nominal * 1e6:.3f} uA is {nominal / reference:.3f} times the switched "
                              f"reference, far from the mirror ratio of 8, so the latch or a switch is in the "
                              f"wrong state")
        scales = {seed: ipd / nominal for seed, (ipd, _) in results.items()}
        ratios = [ipd / isc for ipd, isc in results.values()]
        ratio_mean, ratio_sigma, ratio_relative = relative_sigma(ratios)
        _, scale_sigma, _ = relative_sigma(list(scales.values()))
        self.say(f"mismatch: nominal Ipd {nominal * 1e6:.3f} uA with vs at vpivot, ratio to the switched "
                 f"reference {nominal / reference:.4f}")
        self.say(f"mismatch: delvtrand sigma 30 mV/sqrt(nfin) on bias and pd, seeds {', '.join(map(str, seeds))}")
        self.say("mismatch: Ipd/nominal " + ", ".join(f"{scales[seed]:.4f}" for seed in seeds))
        self.say(f"mismatch: ratio mean {ratio_mean:.4f}, sigma {ratio_sigma:.4f} ({ratio_relative * 100:.2f}%), "
                 f"Ipd sigma {scale_sigma * 100:.2f}% with the amplifier offset")
        return {"scales": scales, "ratio_sigma_pct": ratio_relative * 100, "ipd_sigma_pct": scale_sigma * 100}

    # Ring table

    def ring(self):
        """Every band at vpivot and gain 8, then the bands about each target over gain and vc."""
        from wenmere import ring as ring_table
        vlo, vpivot, vhi = (self.presets[name] for name in ("vlo", "vpivot", "vhi"))
        started = clock.monotonic()
        self.say(f"ring: search view, 16 bands at gain {SEARCH_GAIN} and vpivot")
        search = [float(value) for value in ring_table.search_view(self.session, vpivot, self.say)]
        chosen = {n: ring_table.search_visits(search, n * FREF)[1] for n in DIVIDES}
        near = sorted(set(chosen.values()))
        vc_values = [vlo - 0.05, vlo, 0.5 * (vlo + vpivot), vpivot, 0.5 * (vpivot + vhi), vhi, vhi + 0.05]
        self.say(f"ring: search keeps band {chosen[12]}, {chosen[16]} and {chosen[20]} for N 12, 16 and 20; "
                 f"bands {', '.join(map(str, near))} over gain {', '.join(map(str, TABLE_GAINS))} and vc from "
                 f"{vc_values[0]:.3f} to {vc_values[-1]:.3f} V")
        table = ring_table.measure_table(self.session, near, TABLE_GAINS, vc_values, self.say)
        measured = {band: table["f_hz"][index] for index, band in enumerate(near)}
        f_hz = full_ring_table(search, measured, table["gain_codes"], table["vc_v"], SEARCH_GAIN, vpivot)
        others = [band for band in range(16) if band not in measured]
        self.say(f"ring: bands {', '.join(map(str, others))} take the shape of the nearest measured band, "
                 f"scaled to their own frequency at vpivot ({clock.monotonic() - started:.1f} s in all)")
        self.ring_section = {"vc_v": [float(value) for value in table["vc_v"]],
                             "gain_codes": [int(code) for code in table["gain_codes"]], "f_hz": f_hz}
        self.chosen = chosen
        return self.ring_section

    # Parameter file

    def parameters(self, phases, detector, scale=1.0, label=""):
        vs, ipd = self.ipd_table
        share = detector["share"]
        edge = lambda entry: {"cycles": int(entry["cycles"]), "delay_s": float(entry["delay_s"])}  # noqa: E731
        return {
            "corner": self.session.corner,
            "source": f"model bench, corner {self.session.corner}, run folder {self.folder}{label}",
            "vdd": self.vdd,
            "fref_hz": FREF,
            "presets_v": dict(self.presets),
            "ring": self.ring_section,
            "detector": {
                "vs_v": [float(value) for value in vs],
                "ipd_a": [float(value) * scale for value in ipd],
                "c1_f": phases[16]["c1_f"],
                "open_delay_s": phases[16]["open_delay_s"],
                "close": {str(n): edge(phases[n]["close"]) for n in DIVIDES},
                "latch_delay_s": detector["latch_delay_s"],
            },
            "filter": {
                "c2_f": phases[16]["c1_f"] * (1 - share) / share,
                "share": share,
                "transfer": {str(n): edge(phases[n]["transfer"]) for n in DIVIDES},
                "offset_v": detector["offset_v"],
                "leak_v_per_s": detector["leak_v_per_s"],
            },
            "divider": {"delay_s": phases[16]["divider_delay_s"]},
            "bias": {"settle_s": self.settle},
        }



# Run the model at the measured parameters

LIMITS = ROOT / "signoff" / "pll.limits.toml"


def limit_row(row, limits=LIMITS):
    try:
        table = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchFailed(f"the limits file {limits} cannot be read: {error}") from None
    for spec in table.get("spec", []):
        if spec.get("name") == row:
            return spec, [corner["name"] for corner in table.get("corner", [])]
    raise BenchFailed(f"no row {row} among the limits")


def window(row, limits=LIMITS):
    spec, _ = limit_row(row, limits)
    return spec["min"], spec["max"]


def row_corners(row, limits=LIMITS):
    """The corners where a row of the limits holds: its own list, else every corner of the file."""
    spec, corners = limit_row(row, limits)
    chosen = spec.get("corners", corners)
    if not isinstance(chosen, list) or not chosen or not all(isinstance(name, str) for name in chosen):
        raise BenchFailed(f"row {row}: corners must be a list of corner names, found {chosen!r}")
    unknown = [name for name in chosen if name not in corners]
    if unknown:
        raise BenchFailed(f"row {row} names corners the limits do not define: {', '.join(unknown)}")
    return chosen


def write_json(path, data):
    path.write_text(json.dumps(data, indent=1) + "\n")
    return path


def register_targets(p, n):
    """Delta-count targets from the design's detector gain, as the registers hold them.

    The chip cannot measure its own Ipd, so its registers hold targets from M (vdd/2) fref Csc and C1
    as drawn. Targets from the measured Ipd would trim out every detector error.
    """
    from model import analysis
    ipd = DESIGN_MIRROR * p.vdd / 2 * p.fref_hz * DESIGN_CSC
    detector = dataclasses.replace(p.detector, vs_v=np.array([0.0, p.vdd]), ipd_a=np.array([ipd, ipd]),
                                   c1_f=DESIGN_C1)
    return analysis.targets(dataclasses.replace(p, detector=detector), n)


def cold_start(path, n, targets, folder, say):
    # Import the harness from its own folder, which the cocotb runner also needs on the path to find
    # the test module
    logic = str(ROOT / "benches" / "logic")
    if logic not in sys.path:
        sys.path.insert(0, logic)
    import harness
    result = harness.run_cold_start(path, n, LIMIT_CYCLES, folder, targets=tuple(targets))
    locked = bool(result.get("locked")) and result.get("lock_s") is not None
    if locked:
        say(f"cold start at N {n}: locked in {result['lock_s'] * 1e6:.3f} us at band {result['band']}, gain "
            f"{result['gain']}, vc {result['vc_v']:.4f} V")
    return result, locked


def unlocked(result, n, p):
    """Why the logic did not lock around the model at N: its reason, its counts and the ring's reach."""
    from model.ring import curve
    search_goal, trim_goal = 16 * n, 64 * n
    band, gain = result.get("band"), result.get("gain")
    if result.get("failed"):
        text = f"the logic failed its calibration ({result.get('reason')})"
    else:
        text = f"the logic neither locked nor failed within {LIMIT_CYCLES} reference cycles"
    text += f" at band {band}, gain {gain}"
    counts = [result.get(key) for key in ("search_count", "low_count", "high_count")]
    if all(isinstance(count, int) for count in counts):
        search, low, high = counts
        margin = max(high - low, 0) // 16
        text += (f"; it counted {search} div4 edges in the band search's last 32 cycles against {search_goal}, "
                 f"and {low} at vlo and {high} at vhi in 128 cycles against {trim_goal} with a margin of {margin}")
    else:
        text += "; the logic's counts could not be read"
    try:
        tuning = curve(p, band, gain)
        text += (f"; the model's ring runs {tuning(p.presets_v['vlo']) / 1e9:.4f} GHz at vlo and "
                 f"{tuning(p.presets_v['vhi']) / 1e9:.4f} GHz at vhi there, against {n * p.fref_hz / 1e9:.4f} GHz")
    except (TypeError, ValueError):
        pass
    return text


def ratio_jitter(session, bench, path, n, codes, say):
    """Jitter at one more ratio's lock point, in a parameter file of its own: the total and its shares in ps."""
    from model import params as model_params
    from wenmere import noise
    band, gain, vc = codes
    parameters = model_params.load(path)
    section, details = noise.measure_details(session, bench.presets, bench.noise_state(), n, band, gain, vc, say,
                                             correlated=True, parameters=parameters)
    data = json.loads(path.read_text())
    data["noise"] = dict(section, ring_rad2_per_hz=details["ring_correlated_rad2_per_hz"])
    ratio_path = write_json(bench.folder / f"params_{session.corner}_n{n}_correlated.json", data)
    shares = noise.jitter_shares(parameters, data["noise"], n, band, gain, vc)
    noise.write_result(bench.folder / f"noise_{session.corner}_n{n}.json", session.corner, ratio_path, n, codes,
                       data["noise"], details, shares)
    return shares


NOISE_ERRORS = (SimulationFailed, MeasurementError, WaveformError, ValueError)


def run_model_bench(session, say=say, jitter=None, mismatch=True):
    """Measure the blocks at the session's corner, write the parameter file and run the model around the logic.

    Returns the figures, the codes and vc at lock for each N that locked, the parameter file's path and
    the loaded Parameters. Raises on a failed block run or missing measurement, except the mismatch step
    and the noise measurements: when their runs fail, the figures that need them are left out and
    results["failures"] says why. A ratio where the logic does not lock leaves out its own figures and
    is listed in results["unlocked"] with the logic's reason and counts; that is a miss of the design's
    rows, not a failed run. jitter defaults to the corners of the limits' jitter row for N = 16, and to
    every corner for N = 12 and 20; jitter=False skips all of it. mismatch=False skips the seeds, for a
    caller that needs only the nominal codes.
    """
    ratios = jitter is not False
    if jitter is None:
        jitter = session.corner in row_corners("jitter")
    from model import analysis
    from model import params as model_params

    started = clock.monotonic()
    bench = Bench(session, say)
    say(f"corner {session.corner}, vdd {bench.vdd:g} V, run folder {bench.folder}")

    # Measure the blocks
    bench.bias()
    write_json(bench.folder / f"bias_state_{session.corner}.json", bench.noise_state())
    bench.ring()
    phases = {16: bench.phases(16, bench.chosen[16], SEARCH_GAIN, False)}
    detector = bench.detector(16, bench.chosen[16], SEARCH_GAIN, phases[16])
    for n in (12, 20):
        phases[n] = bench.phases(n, bench.chosen[n], SEARCH_GAIN, False)
    spread, failures = None, []
    if mismatch:
        try:
            spread = bench.mismatch()
        except (BenchFailed, SimulationFailed) as error:
            first = str(error).strip().splitlines()[0]
            failures.append(f"the mismatch step failed ({first}), so there is no bandwidth or phase margin over seeds")
            say(f"failed: {failures[-1]}")
    say(f"block runs took {clock.monotonic() - started:.1f} s, {session.runs} ngspice runs")

    # Write the parameter files, nominal and one for each seed
    path = write_json(bench.folder / f"params_{session.corner}.json", bench.parameters(phases, detector))
    parameters = model_params.load(path)
    seeds = {}
    for seed, scale in (spread["scales"].items() if spread else ()):
        seed_path = write_json(bench.folder / f"params_{session.corner}_seed{seed}.json",
                               bench.parameters(phases, detector, scale, f", Ipd of mismatch seed {seed}"))
        seeds[seed] = model_params.load(seed_path)
    say(f"parameter file {path}")

    # Run the logic around the model from cold
    results = {"figures": {}, "params_path": path, "parameters": parameters, "failures": failures, "unlocked": {}}
    figures_out = results["figures"]
    bandwidth_window = window("bandwidth")
    for n in (16, 12, 20):
        targets = register_targets(parameters, n)
        measured = analysis.targets(parameters, n)
        say(f"targets at N {n}: {targets.below} below and {targets.above} above vpivot from the design's "
            f"detector gain ({measured.below} and {measured.above} from the measured one)")
        suffix = "" if n == 16 else str(n)
        figures_out[f"target_below{suffix}"] = targets.below
        figures_out[f"target_above{suffix}"] = targets.above
        result, locked = cold_start(path, n, targets, bench.folder / f"cold{n}", say)
        if not locked:
            results["unlocked"][n] = unlocked(result, n, parameters)
            say(f"N {n} did not lock: {results['unlocked'][n]}. Its lock time, bandwidth, phase margin and "
                f"jitter are left out, so only their rows fail")
            continue
        band, gain, vc = int(result["band"]), int(result["gain"]), float(result["vc_v"])
        results.setdefault("codes", {})[n] = (band, gain, vc)
        bandwidths = {seed: analysis.bandwidth_mhz(p, n, band, gain, vc) for seed, p in seeds.items()}
        margins = {seed: analysis.phase_margin_deg(p, n, band, gain, vc) for seed, p in seeds.items()}
        nominal_bw = analysis.bandwidth_mhz(parameters, n, band, gain, vc)
        nominal_pm = analysis.phase_margin_deg(parameters, n, band, gain, vc)
        say(f"N {n}: nominal bandwidth {nominal_bw:.3f} MHz, phase margin {nominal_pm:.2f} deg; over seeds "
            + ", ".join(f"{seed}: {bandwidths[seed]:.3f} MHz {margins[seed]:.2f} deg" for seed in seeds))
        figures_out[f"lock{suffix}_us"] = result["lock_s"] * 1e6
        if seeds:
            figures_out[f"bw{suffix}_mhz"] = least_margin(bandwidths.values(), *bandwidth_window)
            figures_out[f"pm{suffix}_deg"] = least(margins.values())
        figures_out[f"bw{suffix}_nominal_mhz"] = nominal_bw
        figures_out[f"pm{suffix}_nominal_deg"] = nominal_pm
        if n == 16:
            results.update({"band": band, "gain": gain, "vc": vc, "seeds": seeds, "bandwidths": bandwidths})
            figures_out.update({"band": band, "gain": gain, "vc_lock_v": vc})
        else:
            figures_out.update({f"band{n}": band, f"gain{n}": gain, f"vc{n}_lock_v": vc})

    # Measure the noise sources at the lock point and estimate jitter
    # The row's figure keeps the correlation between ring nodes, because the tail node's noise reaches
    # every stage at once; the sum over independent nodes is printed beside it.
    if jitter and "band" in results:
        try:
            figures_out.update(lock_jitter(session, bench, path, results, say))
        except NOISE_ERRORS as error:
            failures.append(f"jitter at N 16: {str(error).strip().splitlines()[0]}")
            say(f"failed: {failures[-1]}")
    elif jitter:
        say("jitter at N 16 not estimated: the logic did not lock there, so there is no lock point")
    else:
        say(f"jitter at N 16 not estimated at {session.corner}: the limits set it at "
            f"{', '.join(row_corners('jitter'))}")

    # Jitter at N = 12 and 20 at every corner, for the project's own rows
    for n in ((12, 20) if ratios else ()):
        codes = results.get("codes", {}).get(n)
        if codes is None:
            say(f"jitter at N {n} not estimated: the logic did not lock there")
            continue
        # A failed estimate leaves the figure out, and the bench still gives the others
        try:
            shares = ratio_jitter(session, bench, path, n, codes, say)
        except NOISE_ERRORS as error:
            failures.append(f"jitter at N {n}: {str(error).strip().splitlines()[0]}")
            say(f"failed: {failures[-1]}")
            continue
        figures_out[f"jitter{n}_ps"] = shares["total"]
        for name, value in shares.items():
            if name != "total":
                figures_out[f"jitter{n}_{name}_ps"] = value

    if spread:
        figures_out.update({"ipd_sigma_pct": spread["ipd_sigma_pct"], "ratio_sigma_pct": spread["ratio_sigma_pct"]})
    figures_out.update({"seeds": len(seeds), "bias_settle_ns": bench.settle * 1e9,
                        "wall_s": clock.monotonic() - started})
    return results


def lock_jitter(session, bench, path, results, say):
    """Jitter figures at N = 16's lock point: the total and every share at the worst seed's loop gain.

    The worst seed is the one with the lowest bandwidth, and its file differs from the nominal one
    only in Ipd, so the measured noise holds for both. The ring's nodes are taken as correlated,
    and the total with them independent is given beside it, at the nominal loop gain.
    """
    from model import params as model_params
    from wenmere import noise
    band, gain, vc = results["band"], results["gain"], results["vc"]
    parameters = model_params.load(path)
    section, details = noise.measure_details(session, bench.presets, bench.noise_state(), 16, band, gain, vc, say,
                                             correlated=True, parameters=parameters)
    data = json.loads(path.read_text())
    data["noise"] = section
    write_json(path, data)
    results["parameters"] = model_params.load(path)
    independent = noise.jitter_shares(parameters, section, 16, band, gain, vc)
    correlated = dict(section, ring_rad2_per_hz=details["ring_correlated_rad2_per_hz"])
    data["noise"] = correlated
    write_json(bench.folder / f"params_{session.corner}_correlated.json", data)
    nominal = noise.jitter_shares(parameters, correlated, 16, band, gain, vc)

    # Take the shares at the worst seed's loop gain, or at the nominal one without seeds
    worst, shares, row_path = None, nominal, path
    if results.get("seeds"):
        worst = noise.worst_seed(results["bandwidths"])
        shares = noise.jitter_shares(results["seeds"][worst], correlated, 16, band, gain, vc)
        row_path = bench.folder / f"params_{session.corner}_seed{worst}.json"
    noise.write_result(bench.folder / f"noise_{session.corner}.json", session.corner, row_path, 16, (band, gain, vc),
                       correlated, details, shares)

    # Give the total with the ring's frequency taken to follow its current one to one, as a bound
    unity = noise.jitter_shares(results["seeds"][worst] if worst else parameters,
                                dict(correlated, ring_current_rad2_per_hz=details["ring_current_unity_rad2_per_hz"]),
                                16, band, gain, vc)
    say("jitter is an estimate from impulse sensitivity and .noise at the cycle's bias points, shaped by the "
        "loop, since ngspice's devices are silent in transient")
    where = f"seed {worst}'s loop gain ({results['bandwidths'][worst]:.3f} MHz)" if worst else "the nominal loop gain"
    say(f"jitter at {where}: {shares['total']:.4f} ps, nominal {nominal['total']:.4f} ps; "
        + ", ".join(f"{name} {shares[name]:.4f}" for name in sorted(noise.SHARES, key=shares.get, reverse=True))
        + " ps")
    figures = {"jitter_ps": shares["total"], "jitter_nominal_ps": nominal["total"],
               "jitter_independent_ps": independent["total"]}
    if worst is not None:
        figures["jitter_seed"] = worst
    figures.update({f"jitter_{name}_ps": shares[name] for name in noise.SHARES})
    figures.update({"lock_offset_ps": details["lock_offset_s"] * 1e12, "ipd_lock_ua": details["ipd_a"] * 1e6,
                    "ring_sink_ma": details["sink_current_a"] * 1e3,
                    "ring_current_sensitivity": details["ring_current_sensitivity"],
                    "jitter_unity_sensitivity_ps": unity["total"]})
    return figures


def main():
    parser = argparse.ArgumentParser(description="Block measurements and the loop model at one corner.")
    parser.add_argument("--corner", default="tt", help="corner when SIGNOFF_HEADER is not set")
    parser.add_argument("--folder", help="run folder when SIGNOFF_DIR is not set (default build/model-bench/CORNER)")
    args = parser.parse_args()
    folder = args.folder or ROOT / "build" / "model-bench" / args.corner
    try:
        session = Session(args.corner, folder, say=say)
        results = run_model_bench(session, say)
    except (BenchFailed, SimulationFailed, MeasurementError, WaveformError, ValueError, RuntimeError) as error:
        say(f"failed: {error}")
        return 1
    for name, value in results["figures"].items():
        figure(name, float(value) if isinstance(value, float) else value)

    # A ratio that did not lock is a miss of its rows; only a failed run fails the bench
    for n, reason in results["unlocked"].items():
        say(f"not locked at N {n}: {reason}")
    for failure in results["failures"]:
        say(f"failed: {failure}")
    return 1 if results["failures"] else 0


if __name__ == "__main__":
    sys.exit(main())
