#!/usr/bin/env python3
"""Closed-loop bench."""
import argparse
import importlib.util
import math
import re
import sys
import time as clock
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from wenmere.measure import (WaveformError, average_power, crossings, cycles_per_reference,  # noqa: E402
                             read_wrdata, settled, settling_time, spur_dbc)
from wenmere.blocks import instance_target, subcircuits  # noqa: E402
from wenmere.spice import Session, SimulationFailed  # noqa: E402

BLOCKS = ("bias", "pd", "mssf", "nocgen", "ring", "divider", "outbuf")
FREF = 250e6
TREF = 1 / FREF
NSEL = {12: (0, 0), 16: (0, 1), 20: (1, 0)}
PLL_PORTS = ("vddp 0 ref en nsel1 nsel0 band3 band2 band1 band0 gain3 gain2 gain1 gain0 cal calsel1 calsel0 dccen clk_out clk_outb div div4 vc hit "
             "ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7")
STEP_S = 100e-12
AFTER_CYCLES = 40
JUDGED_CYCLES = 10
SPUR_CYCLES = 12
DRIFT_S = 20e-9
SLOW_NODES = ("xpll.ipd", "xpll.xbias.x")
HELD_PREFIXES = ("xpll.ipd", "xpll.xbias.", "xpll.xpd.nout_")
QUIET_V = 5e-3
RING_PROBES = ("xpll.ivco", "xpll.xring.")
RING_CURRENT = "@n.xpll.xring.xreference.npmir[ids]"
PRERUN_SAVED = 6
# With the ring's reference in the pre-run, 10 ps steps stopped at tt at refm on the first falling
# reference edge, before enable; 5 ps is the step of the reference's own settling run
PRERUN_STEP_S = 5e-12
RELEASE_S = 2 * TREF
# Whole-loop runs at tt cost about 26 us per transistor and time step on one core
DEVICE_STEP_S = 26e-6
VECTORS = ["v(ref)", "v(div)", "v(xpll.p1)", "v(vc)", "v(xpll.vs)", "v(xpll.vlo)", "v(xpll.vhi)", "v(xpll.ipd)",
           "v(clk_out)", "i(vmeter)", RING_CURRENT]
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def say(text):
    print(f"loop: {text}", flush=True)


def figure(name, value, digits=4):
    if isinstance(value, float):
        print(f"{name} = {value:.{digits}g}", flush=True)
    else:
        print(f"{name} = {value}", flush=True)


def seconds(text):
    text = text.strip().lower()
    if text[-1] in SUFFIX:
        return float(text[:-1]) * SUFFIX[text[-1]]
    return float(text)


# Judge lock and compare step responses

def _series(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise WaveformError(f"{name}: not a sequence of numbers") from None
    if array.ndim != 1 or len(array) == 0:
        raise WaveformError(f"{name}: needs a non-empty 1-D sequence")
    if not np.all(np.isfinite(array)):
        raise WaveformError(f"{name}: holds nan or inf")
    return array


def reference_delays(ref_edges, div_edges):
    """Each reference edge less the last divider rising edge at or before it.

    The reference edge ends a discharge that the divider edge started, so it always pairs with the
    divider edge ahead of it, even when the delay passes half a period.
    """
    ref_edges = _series(ref_edges, "reference edges")
    div_edges = np.sort(_series(div_edges, "divider edges"))
    index = np.searchsorted(div_edges, ref_edges, side="right") - 1
    if np.any(index < 0):
        raise WaveformError("a reference edge comes before the first divider edge")
    return ref_edges - div_edges[index]


def lock_verdict(ref_edges, div_edges, ring_edges, n, tolerance, cycles=JUDGED_CYCLES):
    """Lock over the last cycles reference periods: n ring edges in each, and the phase settled.

    Returns (locked, counts, delays), where delays are those of the last cycles reference edges
    after their divider edges, and the phase is settled when they stay within tolerance of their
    mean and their fitted drift over the window is within tolerance as well.
    """
    ref_edges = _series(ref_edges, "reference edges")
    div_edges = _series(div_edges, "divider edges")
    ring_edges = _series(ring_edges, "ring edges")
    if len(ref_edges) < cycles + 1:
        raise WaveformError(f"lock needs {cycles + 1} reference edges, got {len(ref_edges)}")
    if np.any(np.diff(ref_edges) <= 0):
        raise WaveformError("reference edges do not advance")
    last = ref_edges[-(cycles + 1):]
    counts = cycles_per_reference(last, ring_edges)
    delays = reference_delays(last[1:], div_edges)
    locked = bool(np.all(counts == n) and settled(delays, cycles, tolerance))
    return locked, counts, delays


def step_error_pct(first, second, final_cycles=JUDGED_CYCLES):
    """100 times the largest gap between two normalised phase-step responses.

    Each response holds the reference delay after the divider edge at the reference edge of the
    step and at each later edge.
    It is taken as its deviation from its own final value (the mean of its last final_cycles
    values) and divided by its own deviation at the step, so a static offset or a different step
    size does not count. A response whose deviation at the step is not at least half its largest
    is refused, because it did not see the step.
    """
    first = _series(first, "first response")
    second = _series(second, "second response")
    if len(first) != len(second):
        raise WaveformError(f"responses differ in length ({len(first)} and {len(second)})")
    if len(first) < final_cycles + 2:
        raise WaveformError(f"responses need at least {final_cycles + 2} values, got {len(first)}")
    shapes = []
    for name, response in (("first", first), ("second", second)):
        deviation = response - response[-final_cycles:].mean()
        if abs(deviation[0]) <= 1e-6 * np.max(np.abs(response)) or abs(deviation[0]) < 0.5 * np.max(np.abs(deviation)):
            raise WaveformError(f"{name} response does not start from its largest deviation at the step")
        shapes.append(deviation / deviation[0])
    return float(100 * np.max(np.abs(shapes[0] - shapes[1])))


def phase_drift(times, delays, start, stop):
    """Fitted change of the reference delay over [start, stop], in the units of delays."""
    times = _series(times, "times")
    delays = _series(delays, "delays")
    if len(times) != len(delays):
        raise WaveformError("phase_drift: times and delays differ in length")
    inside = (times >= start) & (times <= stop)
    if np.count_nonzero(inside) < 3:
        raise WaveformError(f"phase_drift: fewer than three edges in [{start:g}, {stop:g}]")
    slope = np.polyfit(times[inside], delays[inside], 1)[0]
    return float(slope * (stop - start))


def period_means(time, values, edges):
    """Trapezoidal mean of values over each interval between consecutive edges."""
    time = _series(time, "time")
    values = _series(values, "values")
    edges = _series(edges, "edges")
    if len(time) != len(values):
        raise WaveformError("period_means: time and values differ in length")
    if len(edges) < 2 or np.any(np.diff(edges) <= 0):
        raise WaveformError("period_means: needs two or more advancing edges")
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise WaveformError(f"period_means: edges [{edges[0]:g}, {edges[-1]:g}] are not inside the data "
                            f"[{time[0]:g}, {time[-1]:g}]")
    means = []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = (time > start) & (time < stop)
        points = np.concatenate([[start], time[inside], [stop]])
        samples = np.concatenate([[np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]])
        means.append(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(points)) / (stop - start))
    return np.array(means)


def current_drift(time, current, edges):
    """Mean magnitude of a branch current over the periods between edges, and its fitted relative change.

    The change is the fitted slope of the period means times their count, divided by their mean, so a
    current that keeps settling shows where a ripple at the edge rate does not.
    """
    means = np.abs(period_means(time, current, edges))
    if len(means) < 3:
        raise WaveformError(f"current_drift: needs three periods or more, got {len(means)}")
    level = float(means.mean())
    if level == 0:
        raise WaveformError("current_drift: no current flows")
    slope = np.polyfit(np.arange(len(means)), means, 1)[0]
    return level, float(slope * len(means) / level)


def phase_state(time, nodes, rises, first_rise):
    """Node values at the latest saved time that lies first_rise ahead of a reference rise.

    A start with uic from these values sees its first reference rise at first_rise, so a switched-
    capacitor node starts in the phase it had in the run that gave the values.
    Returns (time picked, {node: value}).
    """
    time = _series(time, "time")
    rises = _series(rises, "rises")
    if not math.isfinite(first_rise) or first_rise < 0:
        raise WaveformError(f"phase_state: first rise {first_rise!r} is not a time at or after the start")
    candidates = rises - first_rise
    candidates = candidates[(candidates >= time[0]) & (candidates <= time[-1])]
    if len(candidates) == 0:
        raise WaveformError(f"phase_state: no reference rise {first_rise * 1e9:.3f} ns after a saved time")
    at = float(candidates[-1])
    state = {}
    for node, values in nodes.items():
        values = _series(values, node)
        if len(values) != len(time):
            raise WaveformError(f"phase_state: {node} and time differ in length")
        state[node] = float(np.interp(at, time, values))
    return at, state


# Read and edit netlists

def count_devices(texts):
    """Transistors in the flattened deck, counted through every instance from the top."""
    definitions, top = {}, []
    for text in texts:
        found, other = subcircuits(text)
        definitions.update(found)
        top += other
    memo = {}

    def inside(lines, stack):
        total = 0
        for line in lines:
            letter = line.lstrip()[0].lower()
            if letter == "n":
                total += 1
            elif letter == "x":
                target = instance_target(line)
                if target in stack or target not in definitions:
                    raise SimulationFailed(f"subcircuit {target} is not defined (or recursive)")
                if target not in memo:
                    memo[target] = inside(definitions[target], stack | {target})
                total += memo[target]
        return total

    return inside(top, frozenset())


def read_raw(path):
    """Every vector of an ASCII raw file as {name: array}, names lower case without v()."""
    text = Path(path).read_text(errors="replace")
    head, _, values = text.partition("Values:")
    match = re.search(r"No\. Variables:\s*(\d+)", head)
    if not match or not values.strip() or "\nVariables:" not in head:
        raise SimulationFailed(f"{path}: not an ASCII raw file with values")
    count = int(match[1])
    names = re.findall(r"^\s*\d+\s+(\S+)\s+\S+", head.split("\nVariables:")[1], re.M)[:count]
    numbers = values.split()
    width = count + 1
    points = len(numbers) // width
    if points < 2 or len(names) != count:
        raise SimulationFailed(f"{path}: fewer than two points or a garbled header")
    table = np.array([float(word) for word in numbers[:points * width]]).reshape(points, width)[:, 1:]
    result = {}
    for index, name in enumerate(names):
        name = name.lower()
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        result[name] = table[:, index]
    return result


# Write the cells

def check_blocks(netlist):
    absent = set(BLOCKS) - set(subcircuits(netlist)[0])
    if absent:
        raise SimulationFailed(f"no transistor subcircuit for {', '.join(sorted(absent))}")


def write_cells(session):
    path = session.folder / "cells_transistor.spice"
    path.write_text(Path(session.netlist).read_text())
    return path


# Build deck pieces

def deck_start(session, title, cells, top=False):
    lines = [title] + session.includes(cells)
    if top:
        lines.append(f".include {ROOT / 'analog' / 'pll.sp'}")
    lines += [
        "",
        "* Reference buffer",
        "* The inverter pair is the source impedance. A resistor ahead of it left a node that the gate",
        "* current kept from converging.",
        ".subckt loop_inverter_small a y vdd vss",
        "Nn y a vss vss nmos_lvt l=20n nfin=2 $ 2 fins: first stage off the source",
        "Np y a vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: first stage off the source",
        ".ends loop_inverter_small",
        ".subckt loop_inverter_large a y vdd vss",
        "Nn y a vss vss nmos_lvt l=20n nfin=6 $ 6 fins: drives the detector and bias inputs in 20 ps",
        "Np y a vdd vdd pmos_lvt l=20n nfin=6 $ 6 fins: drives the detector and bias inputs in 20 ps",
        ".ends loop_inverter_large",
        "",
        "vsupply vdd 0 {vdd}",
    ]
    return lines


def reference_buffer():
    return [
        "xrefsmall refs refm vdd 0 loop_inverter_small",
        "cw_refm refm 0 {0.15f*cscale*wscale}",
        "xreflarge refm ref vdd 0 loop_inverter_large",
        "cw_ref ref 0 {1f*cscale*wscale}",
    ]


def reference_pulse(delay, width=None, period=TREF):
    width = period / 2 - 20e-12 if width is None else width
    return [f"vref refs 0 pulse(0 {{vdd}} {delay:.6e} 20p 20p {width:.6e} {period:.6e})"] + reference_buffer()


def reference_pwl(sources, vdd):
    """A reference source rising at the given times (10 ps either side), high for half a period."""
    points = [(0.0, 0.0)]
    for index, edge in enumerate(sources):
        following = sources[index + 1] if index + 1 < len(sources) else edge + TREF
        width = min(TREF / 2, (following - edge) / 2)
        points += [(edge - 10e-12, 0.0), (edge + 10e-12, vdd), (edge + width - 10e-12, vdd), (edge + width + 10e-12, 0.0)]
    words = [f"{when:.6e} {level:g}" for when, level in points]
    lines = ["vref refs 0 pwl("]
    for start in range(0, len(words), 6):
        lines.append("+ " + " ".join(words[start:start + 6]))
    lines[-1] += ")"
    return lines + reference_buffer()


def tied(ports, pins):
    """Port list with each logic pin tied straight to vdd or ground."""
    return " ".join(("vdd" if pins[port] else "0") if port in pins else port for port in ports.split())


def code_pins(prefix, code):
    return {f"{prefix}{bit}": (code >> bit) & 1 for bit in (3, 2, 1, 0)}


def initial_conditions(values):
    lines, words = [], []
    for node, value in sorted(values.items()):
        words.append(f"v({node})={value:.6g}")
        if len(words) == 4:
            lines.append(".ic " + " ".join(words))
            words = []
    if words:
        lines.append(".ic " + " ".join(words))
    return lines


def control(analysis, vectors, data):
    # Device currents are kept only when saved by name, along with every node
    saves = [vector for vector in vectors if vector.startswith("@")]
    lines = [".options method=trap", ".control", "set wr_singlescale", "set wr_vecnames"]
    if saves:
        lines.append(f"save all {' '.join(saves)}")
    return lines + [analysis, f"wrdata {data} {' '.join(vectors)}", "rusage all", ".endc", ".end", ""]


def clamps(hold, release, vdd):
    """Switched sources that hold the given nodes until release, for a start with uic.

    With uic, ngspice keeps an .ic value only on a node with a capacitor of its own, so the bias's
    amplifier and the sink stacks start from 0 V and their charge kicks the filtered Ipd gate by
    about 37 mV, which then drifts back over microseconds.
    """
    lines = [f".model loop_release sw vt={vdd / 2:g} vh={vdd / 10:g} ron=10 roff=1e12",
             f"vrelease release 0 pwl(0 {{vdd}} {release:.6e} {{vdd}} {release + 50e-12:.6e} 0)"]
    for index, (node, value) in enumerate(sorted(hold.items())):
        lines += [f"vhold{index} hold{index} 0 {value:.6g}", f"shold{index} {node} hold{index} release 0 loop_release"]
    return lines


def loop_deck(session, cells, title, n, band, gain, ic, ref_lines, analysis, vectors, data, hold=None):
    lines = deck_start(session, title, cells, top=True)
    lines += ["vmeter vdd vddp 0", ""]
    lines += ref_lines
    select = NSEL[n]
    pins = {"en": 1, "cal": 0, "calsel1": 0, "calsel0": 0, "dccen": 1, "nsel1": select[0], "nsel0": select[1]}
    pins.update(code_pins("band", band))
    pins.update(code_pins("gain", gain))
    lines += ["",
              f"xpll {tied(PLL_PORTS, pins)} pll",
              "cload_out clk_out 0 20f",
              "cload_outb clk_outb 0 20f"]
    lines += [f"cload_ph{index} ph{index} 0 2f" for index in range(8)]
    lines += [""]
    lines += initial_conditions(ic)
    if hold:
        lines += [""] + clamps(hold, RELEASE_S, session.vdd) + [""]
    lines += control(analysis, vectors, data)
    return "\n".join(lines)


def timed_run(session, name, deck):
    started = clock.monotonic()
    log = session.run(name, deck)
    return log, clock.monotonic() - started


# Settle the bias

def quiet_nodes(waves, start, prefixes=HELD_PREFIXES, spread=QUIET_V):
    """Mean from start to the end of every node named by a prefix that moves less than spread there.

    Device-internal nodes (with # in the name) are left out.
    """
    if "time" not in waves:
        raise WaveformError("quiet_nodes: no time vector")
    window = _series(waves["time"], "time") >= start
    if np.count_nonzero(window) < 2:
        raise WaveformError(f"quiet_nodes: fewer than two points after {start:g}")
    held = {}
    for node, values in waves.items():
        if "#" in node or not node.startswith(tuple(prefixes)):
            continue
        values = _series(values, node)[window]
        if np.ptp(values) <= spread:
            held[node] = float(values.mean())
    if not held:
        raise WaveformError("quiet_nodes: no quiet node matched")
    return held


def settle_bias(session, cells, stop):
    """Bias, detector sink and ring reference state at the end of a run on the reference, from enable.

    The operating point sees a static reference, so it has no switched-capacitor current and no Ipd,
    and the filtered Ipd gate takes about half a microsecond to settle even with the bias's fast start.
    The detector is idle here (phases low, its own reference input low, vs held), so its 16-device
    sink stack loads the filtered gate and runs its current into the dump switch as in the loop. The
    switching detector stopped the run at the reference buffer at tt.

    The ring's own switched-capacitor reference runs here too, on the loop's ivco, tail bias and
    reference buffer, because its current rings for hundreds of nanoseconds after any kick, and one
    kick of 0.1 % moves this Type-I loop's static phase by about 50 ps.

    Returns the slow nodes (reservoir and filtered gate), held through an operating point, every bias
    and sink node that is quiet over the last reference period, held in a start with uic, and the ring
    reference's waves over the last saved periods with the reference rises among them.
    """
    stop = TREF * math.ceil(stop / TREF)
    say(f"bias pre-run over {stop * 1e9:.0f} ns on the reference, with the idle detector on ipd and the ring's "
        "reference on ivco")
    lines = deck_start(session, "Bias pre-run", cells)
    lines += [
        "",
        "* Ring reference with the ring's ivco diode, tail bias and reference branch",
        ".subckt loop_prerun_ring vdd vss ivco en ref",
        "Nivco ivco ivco vdd vdd pmos_lvt l=40n nfin=14 $ as the ring's Nivco",
        "xreference vdd vss en ref dn bn ring_reference",
        "Ndn dn dn vss vss nmos_lvt l=40n nfin=192 $ as the ring's Ndn",
        "Nbnf bn ivco vdd vdd pmos_lvt l=40n nfin=2 $ as the ring's Nbnf",
        "Nbn bn bn vss vss nmos_lvt l=40n nfin=28 $ as the ring's Nbn",
        "Cdn dn vss {600f*cscale}",
        "Cw_dn dn vss {0.15f*cscale*wscale}",
        "Cw_bn bn vss {0.15f*cscale*wscale}",
        ".ends loop_prerun_ring",
        "",
        "* Bias as in the loop, with the ring's reference",
        ".subckt loop_prerun vdd vss ref en",
        "xbias vdd vss en ref ipd ivco vlo vpivot vhi bias",
        "xpd vdd vss vss vss vss ipd vsidle hit pd",
        "vvsidle vsidle vss {vdd-0.05}",
        "xring vdd vss ivco en ref loop_prerun_ring",
        "cw_ipd ipd vss {1f*cscale*wscale}",
        "cw_ivco ivco vss {1f*cscale*wscale}",
        "cw_hit hit vss {0.15f*cscale*wscale}",
    ]
    lines += [f"cw_{net} {net} vss {{0.15f*cscale*wscale}}" for net in ("vlo", "vpivot", "vhi")]
    lines += [".ends loop_prerun", ""]
    lines += reference_pulse(0.5e-9 + TREF / 2)
    lines += ["* Enable after the reference starts, as the logic does, so the bias's fast start runs",
              "ven en 0 pwl(0 0 5n 0 5.02n {vdd})",
              "xpll vdd 0 ref en loop_prerun", ""]
    lines += [".options method=trap", ".control", "set filetype=ascii", f"save all {RING_CURRENT}",
              f"tran {PRERUN_STEP_S:.0e} {stop:.6e} {stop - PRERUN_SAVED * TREF:.6e} {PRERUN_STEP_S:.0e}",
              "write prerun.raw", "rusage all", ".endc", ".end", ""]
    _, wall = timed_run(session, "prerun", "\n".join(lines))
    waves = read_raw(session.folder / "prerun.raw")
    time = waves["time"]
    last = time >= time[-1] - TREF
    earlier = (time >= time[-1] - 2 * TREF) & ~last
    missing = [node for node in SLOW_NODES if node not in waves]
    if missing:
        raise SimulationFailed(f"bias pre-run has no {', '.join(missing)}")
    quiet = quiet_nodes(waves, time[-1] - TREF)
    moving = [node for node in SLOW_NODES if node not in quiet]
    if moving:
        raise SimulationFailed(f"bias pre-run left {', '.join(moving)} moving by more than {QUIET_V * 1e3:.0f} mV "
                               f"in the last period")
    slow = {node: quiet[node] for node in SLOW_NODES}
    changes = ", ".join(f"{node} {slow[node]:.5f} V ({(slow[node] - waves[node][earlier].mean()) * 1e6:+.2f} uV "
                        f"over the last period)" for node in SLOW_NODES)
    say(f"bias pre-run took {wall:.1f} s: {changes}, {len(quiet)} quiet bias and sink nodes")

    # Keep the ring reference's waves, and check that its branch current has settled
    current = f"i({RING_CURRENT})"
    if current not in waves or "refs" not in waves:
        raise SimulationFailed("bias pre-run has no ring reference current or no reference source")
    rises = crossings(time, waves["refs"], session.vdd / 2, "rise")
    level, drift = current_drift(time, waves[current], rises)
    ring = {node: values for node, values in waves.items()
            if node.startswith(RING_PROBES) and "#" not in node}
    ring_quiet = [node for node in ring if np.ptp(ring[node][last]) <= QUIET_V]
    say(f"ring reference branch {level * 1e6:.3f} uA at the end of the pre-run, {drift * 1e6:+.1f} ppm over "
        f"its last {len(rises) - 1} periods; {len(ring)} ring nodes, {len(ring_quiet)} of them quiet")
    return {"slow": slow, "quiet": quiet,
            "ring": {"time": time, "nodes": ring, "quiet": ring_quiet, "rises": rises,
                     "current_a": level, "drift": drift}}


def ring_start(ring, first_rise):
    """Held and free start values of the ring reference for a loop whose first reference rise is first_rise.

    Both come from the pre-run at the time whose next reference rise lies first_rise ahead, so the
    switched capacitor and its reservoir start in phase. The quiet nodes are held, at their values at
    that time rather than their means, because the hold is released two whole periods later, in the
    same phase; the others start free.
    """
    at, state = phase_state(ring["time"], ring["nodes"], ring["rises"], first_rise)
    held = {node: value for node, value in state.items() if node in ring["quiet"]}
    free = {node: value for node, value in state.items() if node not in ring["quiet"]}
    return at, held, free


# Place the reference

def start_state(session, cells, n, band, gain, ic, name, hold=None):
    """Phases at the start, which set how vs starts and whether an early edge is needed."""
    vectors = ["v(xpll.phe)", "v(xpll.pht)", "v(xpll.php)", "v(vc)", "v(div)"]
    deck = loop_deck(session, cells, "Loop operating point", n, band, gain, ic, reference_pulse(1e-6),
                     "tran 1p 2p 0 1p" + (" uic" if hold else ""), vectors, f"{name}_start.dat", hold)
    _, wall = timed_run(session, f"{name}_start", deck)
    waves = read_wrdata(session.folder / f"{name}_start.dat", vectors)
    high = {name: waves[f"v(xpll.{name})"][0] > session.vdd / 2 for name in ("phe", "pht", "php")}
    phase = next((name for name in ("phe", "pht", "php") if high[name]), "idle")
    say(f"{'start with uic' if hold else 'operating point found'} in {wall:.1f} s: phase {phase}, vc {waves['v(vc)'][0]:.4f} V, "
        f"div {waves['v(div)'][0]:.3f} V")
    return phase


def lock_delay(session, cells, n, band, gain, ic, early, vc, latch_delay, name, hold=None):
    """First divider edge, reference buffer delay, and the reference delay after div that meets vc.

    The reference is held low, so vs runs down through the whole window. The time from the divider
    edge to vs crossing the start value of vc, less the latch delay, is where the reference edge
    must fall for the loop to start in its settled phase.
    """
    stop = 2.75 * TREF
    probe = stop - 0.3e-9
    vectors = ["v(div)", "v(ref)", "v(xpll.vs)", "v(xpll.p1)"]
    sources = ([40e-12] if early else []) + [probe]
    deck = loop_deck(session, cells, "Loop timing run", n, band, gain, ic, reference_pwl(sources, session.vdd),
                     f"tran 2p {stop:.6e} 0 2p" + (" uic" if hold else ""), vectors, f"{name}_timing.dat", hold)
    _, wall = timed_run(session, f"{name}_timing", deck)
    waves = read_wrdata(session.folder / f"{name}_timing.dat", vectors)
    time, vs = waves["time"], waves["v(xpll.vs)"]
    div = crossings(time, waves["v(div)"], session.vdd / 2, "rise")
    ref = crossings(time, waves["v(ref)"], session.vdd / 2, "rise")
    ring = crossings(time, waves["v(xpll.p1)"], session.vdd / 2, "rise")
    div = div[div > 20e-12]
    if len(div) == 0 or len(ref) == 0 or ref[-1] < probe:
        raise SimulationFailed("timing run shows no divider edge or no probe reference edge")
    buffer_delay = ref[-1] - probe
    for edge in div:
        if np.interp(edge, time, vs) < session.vdd - 0.02:
            continue
        after = (time > edge) & (time < min(edge + 0.9 * TREF, probe))
        falls = crossings(time[after], vs[after], vc, "fall")
        if len(falls):
            delay = falls[0] - edge - latch_delay
            break
    else:
        raise SimulationFailed(f"vs never runs from vdd down to vc = {vc:.4f} V in a window of the timing run")
    # Read the ring's rate ahead of the first transfer, which the held reference pulls down
    early_ring = ring[(ring > 0.2e-9) & (ring < div[0] + 0.75 * TREF)]
    rate = (len(early_ring) - 1) / (early_ring[-1] - early_ring[0]) if len(early_ring) > 3 else math.nan
    say(f"timing run took {wall:.1f} s: first divider edge {div[0] * 1e9:.4f} ns, ring {rate / 1e9:.4f} GHz "
        f"({100 * (rate / (n * FREF) - 1):+.2f}% from the target), reference {delay * 1e12:.1f} ps after div, "
        f"buffer delay {buffer_delay * 1e12:.1f} ps")
    return div[0], delay, buffer_delay


# Close the loop and measure it

def last_cycles(session, waves, seen):
    """Spur over the last SPUR_CYCLES reference periods, and power and vc over the last JUDGED_CYCLES."""
    time, results = waves["time"], {}
    out = crossings(time, waves["v(clk_out)"], session.vdd / 2, "rise")
    start, stop = seen[-(JUDGED_CYCLES + 1)], seen[-1]
    window = (time >= start) & (time <= stop)
    try:
        results["spur_dbc"] = spur_dbc(out[(out >= seen[-(SPUR_CYCLES + 1)]) & (out <= stop)], FREF)
    except WaveformError as error:
        say(f"no spur measured: {error}")
    results["power_mw"] = average_power(time, waves["i(vmeter)"], session.vdd, start, stop) * 1e3
    results["vc_final"] = float(np.mean(waves["v(vc)"][window]))
    results["vc_to_vlo_mv"] = (results["vc_final"] - float(np.mean(waves["v(xpll.vlo)"][window]))) * 1e3
    results["vc_to_vhi_mv"] = (float(np.mean(waves["v(xpll.vhi)"][window])) - results["vc_final"]) * 1e3
    return results


def measure_loop(session, waves, n, edges, step_index, tolerance):
    vdd, time = session.vdd, waves["time"]
    ref = crossings(time, waves["v(ref)"], vdd / 2, "rise")
    div = crossings(time, waves["v(div)"], vdd / 2, "rise")
    ring = crossings(time, waves["v(xpll.p1)"], vdd / 2, "rise")

    # Pair every placed reference edge with the one seen at the detector
    seen = np.array([ref[np.argmin(np.abs(ref - edge))] if len(ref) else math.nan for edge in edges])
    if len(ref) < len(edges) or not np.all(np.abs(seen - edges) < 0.2 * TREF):
        raise WaveformError(f"{len(ref)} reference edges seen at the detector for {len(edges)} placed")
    if len(div) < 2:
        raise WaveformError(f"only {len(div)} divider edges")
    times, delays = seen, reference_delays(seen, div)
    results = {"times": times, "delays": delays}

    # Judge lock on the last reference cycles
    locked, counts, tail = lock_verdict(seen, div, ring, n, tolerance)
    say(f"ring cycles in the last {JUDGED_CYCLES} reference periods: {' '.join(str(count) for count in counts)}")
    say(f"reference delay after div over them: mean {tail.mean() * 1e12:.2f} ps, peak to peak {np.ptp(tail) * 1e12:.2f} ps")
    results["locked"] = int(locked)

    # Measure drift before the step and settling after it
    step = times[step_index]
    results["drift_ps"] = phase_drift(times, delays, step - DRIFT_S - TREF / 4, step - TREF / 4) * 1e12
    before = (time >= step - DRIFT_S - TREF / 4) & (time <= step - TREF / 4)
    gate = np.polyfit(time[before], waves["v(xpll.ipd)"][before], 1)[0] * DRIFT_S
    say(f"ipd moves {gate * 1e6:+.1f} uV and vc {np.polyfit(time[before], waves['v(vc)'][before], 1)[0] * DRIFT_S * 1e3:+.3f} mV "
        f"over the {DRIFT_S * 1e9:.0f} ns before the step")
    after = delays[step_index:]
    final = after[-JUDGED_CYCLES:].mean()
    settle = settling_time(times[step_index:], after, tolerance, final)
    results["settle_ns"] = (settle - step) * 1e9 if math.isfinite(settle) else math.inf
    results["delay_before_ps"] = float(delays[step_index - 1]) * 1e12
    results["delay_final_ps"] = float(final) * 1e12

    # Keep the state at the divider edge ahead of the step for the model
    last_div = step - delays[step_index]
    results["state"] = {
        "vc": float(np.interp(last_div, time, waves["v(vc)"])),
        "vs": float(np.interp(last_div, time, waves["v(xpll.vs)"])),
        "offset_s": float(step - STEP_S - last_div),
    }

    # Check the ring's reference branch over the judged cycles and ahead of the step
    level, judged = current_drift(time, waves[RING_CURRENT], seen[-(JUDGED_CYCLES + 1):])
    _, before_step = current_drift(time, waves[RING_CURRENT], times[step_index - round(DRIFT_S / TREF) - 1:step_index])
    say(f"ring reference branch {level * 1e6:.3f} uA over the last {JUDGED_CYCLES} periods, moving {judged * 1e6:+.1f} ppm "
        f"there and {before_step * 1e6:+.1f} ppm over the {DRIFT_S * 1e9:.0f} ns before the step")
    results["ring_current_ua"] = level * 1e6
    results["ring_drift_ppm"] = judged * 1e6

    results.update(last_cycles(session, waves, seen))
    return results


# Run the model from the settled state

def model_response(parameters, n, band, gain, state, after=AFTER_CYCLES, settle_limit=200):
    """Reference delay of the model at the step edge and the after edges that follow it.

    The model starts from the transistors' state and first settles to its own lock, because its
    static offset differs from theirs and the comparison must see the step alone.
    """
    from model.loop import Loop
    loop = Loop.from_state(parameters, n, band, gain, state["vc"], state["vs"], state["offset_s"])
    ref_edges, div_edges, delays, quiet = [], [], [], 0
    for count in range(settle_limit):
        cycle = loop.cycle()
        ref_edges.append(cycle.t_ref)
        div_edges += list(cycle.div_rises)
        delays.append(float(reference_delays(ref_edges[-1:], div_edges)[0]))
        quiet = quiet + 1 if len(delays) >= 2 and abs(delays[-1] - delays[-2]) < 0.01e-12 else 0
        if quiet >= 3 and count >= 20:
            break
    else:
        raise WaveformError(f"model did not settle within {settle_limit} cycles from the transistors' state")
    settled_at = len(ref_edges)
    loop.ref_step_s = STEP_S
    for _ in range(after + 1):
        cycle = loop.cycle()
        ref_edges.append(cycle.t_ref)
        div_edges += list(cycle.div_rises)
    delays = reference_delays(ref_edges, div_edges)
    say(f"model settled in {settled_at} cycles from the transistors' state, reference delay "
        f"{delays[settled_at - 1] * 1e12:.1f} ps (transistors {state['offset_s'] * 1e12:.1f} ps)")
    return delays[settled_at:]


def lock_vc(parameters, n, band, gain):
    """Control voltage between vlo and vhi at which the ring table gives n times fref, or None."""
    from model.ring import frequency
    grid = np.linspace(parameters.presets_v["vlo"], parameters.presets_v["vhi"], 421)
    error = np.array([frequency(parameters, band, gain, vc) for vc in grid]) - n * parameters.fref_hz
    sign = np.nonzero(np.diff(np.sign(error)) != 0)[0]
    if error[0] == 0:
        return float(grid[0])
    if len(sign) == 0:
        return None
    index = sign[0]
    return float(grid[index] - error[index] * (grid[index + 1] - grid[index]) / (error[index + 1] - error[index]))


def table_codes(parameters, n, bandwidth_hz=10e6):
    """Band, gain and vc from the ring table, for when the logic found no lock around the model.

    The band is the one whose lock vc at gain code 8 lies nearest vpivot, and the gain the one whose
    model bandwidth at that band lies nearest bandwidth_hz.
    """
    from model.analysis import bandwidth_mhz
    pivot = parameters.presets_v["vpivot"]
    reach = {}
    for band in range(16):
        vc = lock_vc(parameters, n, band, 8)
        if vc is not None:
            reach[band] = vc
    if not reach:
        raise SimulationFailed(f"no band reaches {n * parameters.fref_hz / 1e9:g} GHz between vlo and vhi at gain 8")
    band = min(reach, key=lambda code: abs(reach[code] - pivot))
    choices = {}
    for gain in range(16):
        vc = lock_vc(parameters, n, band, gain)
        if vc is None:
            continue
        try:
            choices[gain] = (abs(bandwidth_mhz(parameters, n, band, gain, vc) * 1e6 - bandwidth_hz), vc)
        except (ValueError, RuntimeError, ArithmeticError):
            continue
    if not choices:
        raise SimulationFailed(f"band {band} has no gain code with a stable model loop")
    gain = min(choices, key=lambda code: choices[code][0])
    return band, gain, choices[gain][1]


def ratio_codes(found, n):
    """Band, gain and vc where the logic locked around the model at N, or None where it did not.

    The model bench keeps the lock point of each ratio under codes; its own band, gain and vc keys
    are those of N = 16.
    """
    codes = found.get("codes", {})
    if n in codes:
        band, gain, vc = codes[n]
        return int(band), int(gain), float(vc)
    vc = found.get("vc_lock_v", found.get("vc"))
    if n == 16 and "band" in found and "gain" in found and vc is not None:
        return int(found["band"]), int(found["gain"]), float(vc)
    return None


def model_bench_codes(session, args):
    """Codes, vc and parameters from the model bench at this corner, or the ones given by hand."""
    if args.band is not None:
        if args.gain is None or args.vc is None:
            raise SimulationFailed("--band needs --gain and --vc")
        parameters = None
        if args.params:
            from model.params import load
            parameters = load(args.params)
        say(f"codes by hand: band {args.band}, gain {args.gain}, vc {args.vc:.4f} V, "
            f"parameters {args.params or 'none'}")
        return args.band, args.gain, args.vc, parameters
    path = ROOT / "benches" / "model.py"
    if not path.is_file():
        raise SimulationFailed("the model bench is not there to pick the codes; give --band, --gain and --vc")
    spec = importlib.util.spec_from_file_location("model_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    say("model bench: block tables, model and logic at this corner")
    try:
        # The loop needs the nominal codes and parameters; the seeds belong to the model bench's rows
        found = module.run_model_bench(session, lambda text: print(f"model: {text}", flush=True), jitter=False,
                                       mismatch=False)
    except (SimulationFailed, WaveformError) as error:
        raise SimulationFailed(f"model bench: {error}") from None
    except Exception as error:  # the model bench's own failures
        raise SimulationFailed(f"model bench: {type(error).__name__}: {error}") from None
    for name, value in found.get("figures", {}).items():
        figure(f"model_{name}", float(value) if isinstance(value, float) else value)
    parameters = found.get("parameters", found.get("params"))
    if parameters is None:
        raise SimulationFailed(f"model bench result lacks the parameters (keys {', '.join(found)})")
    picked = ratio_codes(found, args.n)
    if picked is not None:
        band, gain, vc = picked
    else:
        band, gain, vc = table_codes(parameters, args.n)
        say(f"the logic found no lock around the model at N {args.n}, so the codes come from the ring table: "
            f"band {band}, gain {gain}, vc {vc:.4f} V")
        return band, gain, vc, parameters
    say(f"codes from the logic in the model at N {args.n}: band {band}, gain {gain}, vc {vc:.4f} V")
    return int(band), int(gain), float(vc), parameters


def prepare(session, cells, args, band, gain, vc, settled, latch_delay, name):
    """Initial conditions, start phase and reference placement for the closed-loop run.

    The operating point is tried first. When the whole loop has none, every run starts with uic from
    the pre-run's quiet bias and sink nodes, so the filtered Ipd gate and the sink stack start where
    the pre-run left them and no start-up charge lands on ipd.
    """
    # Hold vs 2 mV off vc and off vdd, because a device whose drain and source are both held at one
    # voltage leaves its thermal node singular in the operating point
    ic = dict(settled["slow"])
    ic.update({"vc": vc, "xpll.vs": vc + 2e-3})

    # Try the operating point without the ring's start
    # Held through the operating point, the ring's sides break the ring's own loop, and ngspice then finds
    # a point at tt that exists only while the ring is held, not the whole loop's own.
    uic = False
    try:
        start_state(session, cells, args.n, band, gain, ic, name)
    except SimulationFailed as error:
        say(f"no operating point for the whole loop ({str(error).splitlines()[0]})")
        say(f"every loop run starts with uic, with {len(settled['quiet'])} settled bias, sink and ring reference "
            f"nodes held for "
            f"the first {RELEASE_S * 1e9:.0f} ns, vc, vs and the ring's stage 1 sides 1 mV apart; the other nodes "
            "start at 0 V")
        uic = True
        ic.update(settled["quiet"])
        ic.update(settled.get("free", {}))

        # Give the supplies their level too, because with uic a capacitor to vdd takes its initial charge
        # against 0 V there, and the ring reference's filter then starts its gate a whole vdd high and
        # stops the reference for about 2 ns, which leaves the free reservoir low
        ic.update({"vdd": session.vdd, "vddp": session.vdd})

    # Start stage 1's sides of the ring 1 mV apart
    ic.update({"xpll.xring.rp1": session.vdd / 2 + 1e-3, "xpll.xring.rn1": session.vdd / 2})
    phase = start_state(session, cells, args.n, band, gain, ic, name, settled["quiet"] if uic else None)
    early = phase == "phe"
    if phase in ("php", "idle"):
        ic["xpll.vs"] = session.vdd - 2e-3
    hold = settled["quiet"] if uic else None
    first_div, delay, buffer_delay = lock_delay(session, cells, args.n, band, gain, ic, early, vc, latch_delay, name,
                                                hold)
    return ic, early, first_div + delay, buffer_delay, hold


def close_loop(session, cells, args, band, gain, ic, edges, early, buffer_delay, name, hold):
    """Run the closed loop on the given reference edges and return its waves, steps, devices and wall time."""
    sources = ([40e-12] if early else []) + list(edges - buffer_delay)
    stop = edges[-1] + 0.25e-9
    deck = loop_deck(session, cells, f"Closed loop at N = {args.n}", args.n, band, gain, ic,
                     reference_pwl(sources, session.vdd), f"tran 2p {stop:.6e} 0 2p" + (" uic" if hold else ""),
                     VECTORS, f"{name}.dat", hold)
    say(f"{name} run over {stop * 1e9:.1f} ns {'with uic' if hold else 'from the operating point'}, trap, 2 ps steps "
        f"at most, first reference edge {edges[0] * 1e9:.4f} ns"
        f"{', an early edge stops the discharge at the start' if early else ''}")
    log, wall = timed_run(session, name, deck)
    steps = re.search(r"Accepted timepoints\s*=\s*(\d+)", log) or re.search(r"Transient timepoints\s*=\s*(\d+)", log)
    if not steps:
        raise SimulationFailed(f"{name} log has no time-point count")
    waves = read_wrdata(session.folder / f"{name}.dat", VECTORS)
    if waves["time"][-1] < stop * 0.999:
        raise SimulationFailed(f"{name} run stopped at {waves['time'][-1] * 1e9:.3f} ns")
    devices = count_devices([cells.read_text(), (ROOT / "analog" / "pll.sp").read_text(), deck.split("\n", 1)[1]])
    say(f"{name} run took {wall:.1f} s for {int(steps[1])} steps with {devices} transistors")
    return waves, int(steps[1]), devices, wall


def planned_device_steps(session, cells, args):
    top = f"xpll {PLL_PORTS} pll\n" + "\n".join(deck_start(session, "", cells)[1:])
    devices = count_devices([cells.read_text(), (ROOT / "analog" / "pll.sp").read_text(), top])
    return devices * (args.settle + args.after + 2) * TREF / 2e-12


def main():
    parser = argparse.ArgumentParser(description="Closed loop of the clock multiplier on transistors at one corner.")
    parser.add_argument("--corner", default="tt", help="corner when SIGNOFF_HEADER is not set")
    parser.add_argument("--folder", help="run folder when SIGNOFF_DIR is not set (default build/loop/CORNER-nN)")
    parser.add_argument("--n", type=int, default=16, choices=sorted(NSEL))
    parser.add_argument("--settle", type=int, default=25, help="reference cycles from the first one to the step")
    parser.add_argument("--after", type=int, default=AFTER_CYCLES, help="reference cycles after the step")
    parser.add_argument("--prerun", default="1.5u", help="bias and ring reference pre-run length")
    parser.add_argument("--band", type=int, help="band code, instead of the model bench's (needs --gain and --vc)")
    parser.add_argument("--gain", type=int)
    parser.add_argument("--vc", type=float)
    parser.add_argument("--params", help="model parameter file when the codes are given by hand")
    parser.add_argument("--latch-delay", default="0", help="reference edge to the end of the discharge, "
                        "when no parameter file gives it")
    parser.add_argument("--tolerance", type=float, default=5.0, help="settling band in ps")
    args = parser.parse_args()
    args.prerun = seconds(args.prerun)
    tolerance = args.tolerance * 1e-12
    started = clock.monotonic()

    try:
        folder = args.folder or ROOT / "build" / "loop" / f"{args.corner}-n{args.n}"
        session = Session(args.corner, folder, say=say)
        say(f"corner {session.corner}, run folder {session.folder}")
        check_blocks(Path(session.netlist).read_text())
        cells = write_cells(session)
        planned = planned_device_steps(session, cells, args)
        say(f"form: whole loop on transistors, {args.settle} cycles to the step and {args.after} after it, "
            f"{planned / 1e6:.1f} million device-steps planned, about {planned * DEVICE_STEP_S / 60:.0f} minutes")

        # Settle the bias under its detector load, which needs no code, ahead of the model bench's block
        # runs, so that the model bench at this corner has run them by the time they are wanted here
        settled = settle_bias(session, cells, args.prerun)
        band, gain, vc, parameters = model_bench_codes(session, args)
        latch_delay = parameters.detector.latch_delay_s if parameters is not None else seconds(args.latch_delay)

        # Start the ring's reference from the pre-run, half a period ahead of a rise until the edges are placed
        _, held, free = ring_start(settled["ring"], TREF / 2)
        settled["quiet"].update(held)
        settled["free"] = free
        say(f"ring reference: {len(held)} nodes held and {len(free)} started free from the pre-run")

        # Settle the loop and step the reference
        ic, early, first, buffer_delay, hold = prepare(session, cells, args, band, gain, vc, settled, latch_delay,
                                                      "loop")
        edges = first + TREF * np.arange(args.settle + args.after + 1)
        edges[args.settle:] += STEP_S
        say(f"step of {STEP_S * 1e12:.0f} ps at {edges[args.settle] * 1e9:.3f} ns")

        # Restart the ring's reference in the phase of the loop's first reference rise
        if hold is not None:
            first_rise = 40e-12 if early else edges[0] - buffer_delay
            at, held, free = ring_start(settled["ring"], first_rise)
            hold = {**hold, **held}
            ic.update(held)
            ic.update(free)
            say(f"ring reference starts from the pre-run at {at * 1e9:.3f} ns, {first_rise * 1e9:.3f} ns ahead of "
                f"a reference rise as in the loop")
        waves, steps, devices, wall = close_loop(session, cells, args, band, gain, ic, edges, early, buffer_delay,
                                                 "loop", hold)
        results = measure_loop(session, waves, args.n, edges, args.settle, tolerance)
        say(f"reference delay after div {results['delay_before_ps']:.2f} ps before the step, "
            f"{results['delay_final_ps']:.2f} ps at the end")
        say(f"phase drift over the {DRIFT_S * 1e9:.0f} ns before the step {results['drift_ps']:+.2f} ps")
    except (SimulationFailed, WaveformError) as error:
        say(f"failed: {error}")
        return 1

    # Compare the same step on the model
    # A failed comparison is reported without hiding the lock verdict of the transistor run.
    comparison = None
    if parameters is None:
        say("no model parameters, so the step is not compared with the model")
    else:
        try:
            response = model_response(parameters, args.n, band, gain, results["state"], args.after)
            transistor = results["delays"][args.settle:args.settle + args.after + 1]
            comparison = step_error_pct(transistor, response)
            np.savetxt(session.folder / "step.csv", np.column_stack([np.arange(len(response)), transistor, response]),
                       delimiter=",", header="cycle,transistor_s,model_s", comments="")
        except WaveformError as error:
            say(f"step not compared with the model: {error}")

    figure("locked", results["locked"])
    for name in ("spur_dbc", "power_mw", "vc_final", "vc_to_vlo_mv", "vc_to_vhi_mv", "settle_ns", "drift_ps",
                 "ring_current_ua", "ring_drift_ppm"):
        if name in results and math.isfinite(results[name]):
            figure(name, float(results[name]) if isinstance(results[name], float) else results[name])
    if comparison is not None:
        figure("step_error_pct", comparison)
    figure("uic_start", int(hold is not None))
    figure("steps", steps)
    figure("devices", devices)
    figure("wall_s", wall)
    figure("cost_us", wall / devices / steps * 1e6)
    figure("bench_s", float(clock.monotonic() - started))
    figure("band", band)
    figure("gain", gain)
    figure("n", args.n)

    # Give the verdict last
    if not results["locked"]:
        say(f"verdict: NOT LOCKED at {session.corner}, N = {args.n}; run folder {session.folder}")
        return 1
    if comparison is None:
        say(f"verdict: locked at {session.corner}, N = {args.n}, but the step was not compared with the model; "
            f"run folder {session.folder}")
        return 1
    spur = results.get("spur_dbc", math.nan)
    say(f"verdict: LOCKED at {session.corner}, N = {args.n}, spur {spur:.2f} dBc, "
        f"{results['power_mw']:.3f} mW, step error {comparison:.3f} %; run folder {session.folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
