#!/usr/bin/env python3
"""Closed-loop bench."""
import argparse
import math
import os
import re
import subprocess
import sys
import time as clock
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from wenmere.measure import (WaveformError, average_power, crossings, cycles_per_reference,  # noqa: E402
                             phase_error, read_wrdata, settled, settling_time, spur_dbc)

BLOCKS = ("bias", "pd", "mssf", "nocgen", "ring", "divider", "outbuf")
BEHAVIOURAL = ROOT / "benches" / "behavioural"
FREF = 250e6
TREF = 1 / FREF
KVCO_PER_F = 0.245
NSEL = {12: (0, 0), 16: (0, 1), 20: (1, 0)}
OPTIONS = [
    "* Runs stopped with a time step too small at reference edges, on the branch current of a source",
    "* that drives only gates and on the internal nodes of shorted dummy devices. An abstol of 1 nA and",
    "* 1 Tohm shunts on every node let them finish.",
    ".options method=trap abstol=1e-9 rshunt=1e12",
]
OP_FAILED = re.compile(r"operating point could not be simulated|transient op failed", re.I)
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
LOG_ERRORS = re.compile(r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                        r"timestep too small|no such vector|^undefined parameter|unable to open input file|"
                        r"too (few|many) parameters for subcircuit|could not find", re.I | re.M)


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


class SimulationFailed(RuntimeError):
    pass


# Read and edit netlists

def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """Top-level .subckt definitions as {name: lines}, and the other logical lines."""
    found, other, depth, name = {}, [], 0, None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            depth += 1
            if depth == 1:
                name = words[1].lower()
                found[name] = []
                continue
        elif keyword == ".ends":
            depth -= 1
            if depth == 0:
                name = None
                continue
        if name is None:
            other.append(line)
        else:
            found[name].append(line)
    return found, other


def without_subcircuits(text, names):
    """The netlist text with the named top-level subcircuits cut out."""
    kept, depth, skipping = [], 0, False
    for raw in text.splitlines():
        words = raw.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            depth += 1
            if depth == 1 and words[1].lower() in names:
                skipping = True
        if not skipping:
            kept.append(raw)
        if keyword == ".ends":
            depth -= 1
            if depth == 0 and skipping:
                skipping = False
    return "\n".join(kept) + "\n"


def instance_target(line):
    words = line.split()[1:]
    if "params:" in [word.lower() for word in words]:
        words = words[:[word.lower() for word in words].index("params:")]
    words = [word for word in words if "=" not in word]
    return words[-1].lower()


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


# Run ngspice

class Bench:
    def __init__(self, args):
        self.args = args
        self.folder = Path(os.environ.get("SIGNOFF_DIR") or args.folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.environment = dict(os.environ)
        if os.environ.get("SIGNOFF_HEADER"):
            self.corner = os.environ.get("SIGNOFF_CORNER", "signoff")
            self.header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
            netlist_path = os.environ.get("SIGNOFF_NETLIST")
            if not netlist_path:
                raise SimulationFailed("SIGNOFF_HEADER is set but SIGNOFF_NETLIST is not")
            self.netlist = Path(netlist_path).read_text()
            say(f"corner {self.corner} from signoff, run folder {self.folder}")
        else:
            self.corner = args.corner
            self.header = self.folder / "header.spice"
            made = subprocess.run([sys.executable, str(ROOT / "tools" / "corner_header.py"), self.corner,
                                   "--spiceinit", str(self.folder)], capture_output=True, text=True)
            if made.returncode != 0:
                raise SimulationFailed(f"corner_header failed: {made.stderr.strip() or made.stdout.strip()}")
            self.header.write_text(made.stdout)
            self.environment["SPICE_USERINIT_DIR"] = str(self.folder)
            files = sorted(path for path in (ROOT / "analog").glob("*.sp") if path.name != "pll.sp")
            self.netlist = "".join(path.read_text() + "\n" for path in files)
            (self.folder / "netlist.spice").write_text(self.netlist)
            say(f"corner {self.corner}, own header and netlist of {len(files)} block file(s), "
                f"run folder {self.folder}")
        header_text = self.header.read_text()
        match = re.search(r"(?im)^\.param\s+vdd\s*=\s*\{?([0-9.eE+-]+)", header_text)
        if os.environ.get("SIGNOFF_VDD"):
            self.vdd = float(os.environ["SIGNOFF_VDD"])
        elif match:
            self.vdd = float(match[1])
        else:
            raise SimulationFailed(f"no .param vdd in {self.header}")
        self.runs = 0
        self.from_zero = set()

    def run(self, name, deck, family=None):
        """Run one deck in the run folder and return its log and wall time, raising on any failure.

        When the operating point fails, the deck runs again from zero volts with uic (the bench's
        .ic lines still apply), and later decks of the same family start that way at once, so
        that the timing run and the closed loop start alike.
        """
        family = family or name
        if family in self.from_zero:
            deck = re.sub(r"(?m)^(tran .*)$", r"\1 uic", deck)
        path = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        path.write_text(deck)
        for output in re.findall(r"(?m)^(?:wrdata|write)\s+(\S+)", deck):
            (self.folder / output).unlink(missing_ok=True)
        started = clock.monotonic()
        with open(log, "w") as handle:
            done = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, env=self.environment,
                                  stdout=handle, stderr=subprocess.STDOUT)
        wall = clock.monotonic() - started
        self.runs += 1
        text = log.read_text(errors="replace")
        problems = [match.group(0).strip() for match in LOG_ERRORS.finditer(text)]
        if problems and family not in self.from_zero and OP_FAILED.search(text):
            say(f"operating point of {name} failed; running it again from zero with uic")
            self.from_zero.add(family)
            return self.run(name, deck, family)
        if problems and name.startswith("prerun") and "method=trap" in deck and re.search(r"(?i)timestep too small", text):
            say(f"{name} stopped on a time step too small; running it again with gear integration")
            return self.run(name, deck.replace("method=trap", "method=gear"), family)
        if done.returncode != 0 or problems:
            tail = "\n".join(text.splitlines()[-15:])
            raise SimulationFailed(f"ngspice run {name} failed (exit {done.returncode}"
                                   f"{', ' + problems[0] if problems else ''}); see {log}\n{tail}")
        return text, wall


# Choose transistor or behavioural blocks

def select_blocks(netlist, option):
    present = {name for name in subcircuits(netlist)[0] if name in BLOCKS}
    words = [word.strip().lower() for word in option.split(",") if word.strip()]
    if words == ["none"] or not words:
        chosen = set()
    elif words == ["all"]:
        chosen = set(BLOCKS)
    elif words == ["missing"]:
        chosen = set(BLOCKS) - present
    else:
        unknown = set(words) - set(BLOCKS)
        if unknown:
            raise SimulationFailed(f"unknown block(s) {', '.join(sorted(unknown))}; blocks are {', '.join(BLOCKS)}")
        chosen = set(words)
    absent = set(BLOCKS) - present - chosen
    if absent:
        raise SimulationFailed(f"no transistor subcircuit for {', '.join(sorted(absent))}; "
                               f"add them to --behavioural or write the blocks")
    return chosen, present


def behavioural_text(block, ring_fit=None):
    text = (BEHAVIOURAL / f"{block}.sp").read_text()
    if block == "ring" and ring_fit:
        for key, value in ring_fit.items():
            text, count = re.subn(rf"\b{key}=[0-9.eE+-]+", f"{key}={value:.6g}", text, count=1)
            if count != 1:
                raise SimulationFailed(f"behavioural ring has no parameter {key}")
    return text


def write_cells(bench, name, behavioural, ring_fit=None):
    text = without_subcircuits(bench.netlist, behavioural)
    for block in sorted(behavioural):
        text += "\n" + behavioural_text(block, ring_fit)
    path = bench.folder / name
    path.write_text(text)
    return path


# Build deck pieces

def deck_start(bench, title, cells, top=False):
    lines = [title, f".include {bench.header}", f".include {cells}"]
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


def reference(delay, width=None, period=TREF):
    width = period / 2 - 20e-12 if width is None else width
    return [
        f"vref refs 0 pulse(0 {{vdd}} {delay:.6e} 20p 20p {width:.6e} {period:.6e})",
        "xrefsmall refs refm vdd 0 loop_inverter_small",
        "cw_refm refm 0 {0.15f*cscale*wscale}",
        "xreflarge refm ref vdd 0 loop_inverter_large",
        "cw_ref ref 0 {1f*cscale*wscale}",
    ]


def reference_pwl(edges, buffer_delay, vdd, stop):
    """A reference through the same buffer, rising at the given buffered 50% times."""
    points = [(0.0, 0.0)]
    sources = [edge - buffer_delay for edge in edges]
    for index, edge in enumerate(sources):
        following = sources[index + 1] if index + 1 < len(sources) else stop + TREF
        width = min(TREF / 2, (following - edge) / 2)
        points += [(edge - 10e-12, 0.0), (edge + 10e-12, vdd), (edge + width - 10e-12, vdd), (edge + width + 10e-12, 0.0)]
    words = [f"{when:.6e} {level:g}" for when, level in points]
    lines = ["vref refs 0 pwl("]
    for start in range(0, len(words), 6):
        lines.append("+ " + " ".join(words[start:start + 6]))
    lines[-1] += ")"
    return lines + [
        "xrefsmall refs refm vdd 0 loop_inverter_small",
        "cw_refm refm 0 {0.15f*cscale*wscale}",
        "xreflarge refm ref vdd 0 loop_inverter_large",
        "cw_ref ref 0 {1f*cscale*wscale}",
    ]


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


def control(analysis, vectors, data, state=None):
    lines = OPTIONS + [".control", "set wr_singlescale", "set wr_vecnames"]
    if state:
        lines.append("set filetype=ascii")
    lines += [analysis, f"wrdata {data} {' '.join(vectors)}"]
    if state:
        lines.append(f"write {state}")
    return lines + ["rusage all", ".endc", ".end", ""]


def read_raw_last(path):
    """Names and the first and last values of every voltage in an ASCII raw file."""
    text = path.read_text(errors="replace")
    head, _, values = text.partition("Values:")
    match = re.search(r"No\. Variables:\s*(\d+)", head)
    if not match or not values.strip():
        raise SimulationFailed(f"{path}: not an ASCII raw file with values")
    count = int(match[1])
    variables = re.findall(r"^\s*\d+\s+(\S+)\s+(\S+)", head.split("\nVariables:")[1], re.M)[:count]
    numbers = values.split()
    width = count + 1
    points = len(numbers) // width
    if points < 2:
        raise SimulationFailed(f"{path}: fewer than two points")
    first = [float(word) for word in numbers[1:width]]
    last = [float(word) for word in numbers[(points - 1) * width + 1:points * width]]
    result = {}
    for (name, kind), start, end in zip(variables, first, last):
        if kind == "voltage":
            name = name.lower()
            if name.startswith("v(") and name.endswith(")"):
                name = name[2:-1]
            result[name] = (start, end)
    return result


# Run the bench steps

def prerun_deck(bench, cells, name, stop, n, switching, ic):
    cycle, start = TREF / n, 0.5e-9

    def phase(net, begin, width, invert=False):
        if not switching:
            return f"v{net} {net} vss {'{vdd}' if invert else '0'}"
        low, high = ("{vdd}", "0") if invert else ("0", "{vdd}")
        return f"v{net} {net} vss pulse({low} {high} {begin:.6e} 15p 15p {width:.6e} {TREF:.6e})"

    lines = deck_start(bench, f"Bias pre-run, {name}", cells)
    lines += [
        "",
        "* Bias, detector and filter as in the loop, on phases of a lock at vc = vdd/2",
        "* The resistor on ivco stands in for the ring's mirror device.",
        ".subckt loop_prerun vdd vss ref en",
        "xbias vdd vss en ref ipd ivco vlo vpivot vhi bias",
        "xpd vdd vss ref phe php ipd vs pd",
        "xmssf vdd vss vs vc pht phtb vss vss vss vlo vpivot vhi mssf",
        phase("phe", start, (n - 2) * cycle - 40e-12),
        phase("pht", start + (n - 2) * cycle, cycle - 40e-12),
        phase("phtb", start + (n - 2) * cycle, cycle - 40e-12, invert=True),
        phase("php", start + (n - 1) * cycle, cycle - 40e-12),
        "rivco vdd ivco {6k*rscale}",
    ]
    lines += [f"cw_{net} {net} vss {{1f*cscale*wscale}}" for net in ("ipd", "ivco", "vs", "vc")]
    lines += [f"cw_{net} {net} vss {{0.15f*cscale*wscale}}" for net in ("vlo", "vpivot", "vhi", "phe", "php", "pht", "phtb")]
    lines += [".ends loop_prerun", ""]
    lines += reference(start + TREF / 2 - 10e-12)
    lines += ["xpll vdd 0 ref vdd loop_prerun", ""]
    lines += initial_conditions(ic)
    lines += OPTIONS + [".control", "set filetype=ascii",
              f"tran 20p {stop:.6e} {stop - TREF * math.ceil(0.1 * stop / TREF):.6e} 20p", f"write {name}.raw",
              ".endc", ".end", ""]
    _, wall = bench.run(name, "\n".join(lines))
    voltages = read_raw_last(bench.folder / f"{name}.raw")
    keep = {"xpll.ipd", "xpll.vlo", "xpll.vpivot", "xpll.vhi"}
    chosen = {node: ends for node, ends in voltages.items()
              if "#" not in node and (node.startswith("xpll.xbias.") or node in keep)}
    if not chosen:
        raise SimulationFailed(f"{name} gave no xpll.xbias nodes")
    drift_node = max(chosen, key=lambda node: abs(chosen[node][1] - chosen[node][0]))
    drift = chosen[drift_node][1] - chosen[drift_node][0]
    say(f"{name} took {wall:.1f} s, {len(chosen)} nodes kept, largest drift over the last tenth "
        f"{drift * 1e3:+.2f} mV at {drift_node}")
    if abs(drift) > 1e-3:
        say(f"note: the bias has not settled to 1 mV in {name}; lengthen --prerun")
    return {node: ends[1] for node, ends in chosen.items()}


def settle_bias(bench, cells, stop, n):
    # Start the bias with the detector idle, then switch the detector and filter on bench phases.
    # The detector's switching loads the ipd filter, but it must wait for the bias, because a
    # detector without mirror current can stop the transient.
    stop = TREF * math.ceil(stop / TREF)
    switching = TREF * math.ceil(0.3 * stop / TREF)
    say(f"step a, bias pre-run over {stop * 1e9:.0f} ns idle, then {switching * 1e9:.0f} ns on bench phases")
    start = {"xpll.vs": bench.vdd / 2, "xpll.vc": bench.vdd / 2}
    idle = prerun_deck(bench, cells, "prerun_idle", stop, n, False, start)
    final = prerun_deck(bench, cells, "prerun_switching", switching, n, True, {**idle, **start})
    presets = {name: final[f"xpll.{name}"] for name in ("vlo", "vpivot", "vhi")}
    say("presets vlo {vlo:.4f} V, vpivot {vpivot:.4f} V, vhi {vhi:.4f} V".format(**presets))
    return final, presets


class RingSweep:
    """Ring frequencies with the bias, divider and buffer, each run starting from the last one's state.

    The first run is long, so the slow nodes of every block in it settle. Each later run starts with
    uic from the node voltages at the end of the one before, and the closed loop starts from the
    state at the chosen band.
    """

    def __init__(self, bench, cells, bias_ic, kick, n):
        self.bench, self.cells, self.bias_ic, self.kick, self.n = bench, cells, bias_ic, kick, n
        self.results, self.states, self.state = {}, {}, None

    def frequency(self, band, gain, preset):
        key = (band, gain, preset)
        if key in self.results:
            return self.results[key]
        bench = self.bench
        stop = bench.args.sweep_stop if self.state else bench.args.sweep_settle
        window = min(1.5e-9, stop / 2)
        lines = deck_start(bench, f"Ring sweep band {band} gain {gain} at {preset}", self.cells)
        lines += [
            "",
            "* Ring held at a preset, loaded by the divider and the buffer",
            ".subckt loop_ring vdd vss ref en band3 band2 band1 band0 gain3 gain2 gain1 gain0 nsel1 nsel0 dccen",
            "xbias vdd vss en ref ipd ivco vlo vpivot vhi bias",
            f"xring vdd vss {preset} vpivot ivco band3 band2 band1 band0 gain3 gain2 gain1 gain0 p1 p2 p3 n1 n2 n3 ring",
            "xdivider vdd vss p1 n1 nsel1 nsel0 div div4 st0 st1 st2 divider",
            "xoutbuf vdd vss p2 n2 dccen clk_out clk_outb outbuf",
        ]
        lines += [f"cw_{net} {net} vss {{1f*cscale*wscale}}" for net in ("p1", "p2", "p3", "n1", "n2", "n3", "ipd", "ivco")]
        lines += [f"cw_{net} {net} vss {{2f*cscale*wscale}}" for net in ("div", "div4")]
        lines += [f"cw_{net} {net} vss {{0.15f*cscale*wscale}}" for net in ("vlo", "vpivot", "vhi", "st0", "st1", "st2")]
        lines += ["cw_clk_out clk_out vss {10f*cscale*wscale}", "cw_clk_outb clk_outb vss {10f*cscale*wscale}",
                  "cload_out clk_out vss 20f", "cload_outb clk_outb vss 20f", ".ends loop_ring", ""]
        lines += reference(0.5e-9)
        select = NSEL[self.n]
        pins = {"en": 1, "dccen": 1, "nsel1": select[0], "nsel0": select[1]}
        pins.update(code_pins("band", band))
        pins.update(code_pins("gain", gain))
        ports = "vdd 0 ref en band3 band2 band1 band0 gain3 gain2 gain1 gain0 nsel1 nsel0 dccen"
        lines += [f"xpll {tied(ports, pins)} loop_ring", ""]
        if self.state:
            lines += initial_conditions(self.state)
            analysis = f"tran 2p {stop:.6e} {stop - window:.6e} 2p uic"
        else:
            lines += initial_conditions(self.bias_ic)
            lines += initial_conditions(self.kick)
            analysis = f"tran 2p {stop:.6e} {stop - window:.6e} 2p"
        lines += control(analysis, ["v(xpll.p1)", f"v(xpll.{preset})"], "sweep.dat", "sweep.raw")
        _, wall = bench.run("sweep", "\n".join(lines))

        # Measure the frequency over the saved window and keep the end state
        waves = read_wrdata(bench.folder / "sweep.dat", ["v(xpll.p1)", f"v(xpll.{preset})"])
        edges = crossings(waves["time"], waves["v(xpll.p1)"], bench.vdd / 2, "rise")
        if len(edges) < 4:
            raise SimulationFailed(f"ring does not oscillate at band {band}, gain {gain}, vc at {preset}")
        frequency = (len(edges) - 1) / (edges[-1] - edges[0])
        volts = float(np.mean(waves[f"v(xpll.{preset})"]))
        self.state = {node: ends[1] for node, ends in read_raw_last(bench.folder / "sweep.raw").items()
                      if node.startswith("xpll.") and "#" not in node}
        self.states[key] = self.state
        say(f"ring band {band:2d} gain {gain:2d} at {preset:6s} ({volts:.4f} V): {frequency / 1e9:.4f} GHz "
            f"({stop * 1e9:.0f} ns, {wall:.1f} s)")
        self.results[key] = (frequency, volts)
        return frequency, volts


def choose_codes(sweep, target):
    say(f"step b, band search for {target / 1e9:.3f} GHz at gain 8 with vc at vpivot")
    code = 0
    for bit in (3, 2, 1, 0):
        trial = code | (1 << bit)
        if sweep.frequency(trial, 8, "vpivot")[0] <= target:
            code = trial
    candidates = [code] + ([code + 1] if code < 15 else [])
    band = min(candidates, key=lambda c: abs(math.log(sweep.frequency(c, 8, "vpivot")[0] / target)))
    f_pivot, v_pivot = sweep.frequency(band, 8, "vpivot")
    say(f"band {band} chosen, {100 * (f_pivot / target - 1):+.2f}% from the target at vpivot")

    say("step b, gain trim from vlo and vhi at gain 8")
    f_low, v_low = sweep.frequency(band, 8, "vlo")
    f_high, v_high = sweep.frequency(band, 8, "vhi")
    kvco8 = (f_high - f_low) / (v_high - v_low)
    if kvco8 <= 0:
        raise SimulationFailed(f"ring frequency does not rise with vc at band {band} ({kvco8 / 1e9:.3f} GHz/V)")
    exact = 16 * (KVCO_PER_F * target / kvco8 - 0.5)
    gain = int(min(15, max(0, round(exact))))
    kvco = kvco8 * (0.5 + gain / 16)
    vc = v_pivot + (target - f_pivot) / kvco
    say(f"Kvco at gain 8 {kvco8 / 1e9:.4f} GHz/V ({kvco8 / target:.4f} /V), gain {gain} (exact {exact:.2f}) "
        f"gives {kvco / target:.4f} /V")
    say(f"vc estimate {vc:.4f} V for {target / 1e9:.3f} GHz (presets {v_low:.3f} to {v_high:.3f} V)")
    if not v_low <= vc <= v_high:
        say("note: the vc estimate lies outside vlo to vhi")
    return band, gain, vc, {"f_pivot": f_pivot, "kvco8": kvco8, "v_pivot": v_pivot}


def loop_deck(bench, cells, title, n, band, gain, ic, ref_lines, stop, vectors, data):
    lines = deck_start(bench, title, cells, top=True)
    lines += ["vmeter vdd vddp 0", ""]
    lines += ref_lines
    select = NSEL[n]
    pins = {"en": 1, "cal": 0, "calsel1": 0, "calsel0": 0, "dccen": 1, "nsel1": select[0], "nsel0": select[1]}
    pins.update(code_pins("band", band))
    pins.update(code_pins("gain", gain))
    ports = ("vddp 0 ref en nsel1 nsel0 band3 band2 band1 band0 gain3 gain2 gain1 gain0 cal calsel1 calsel0 "
             "dccen clk_out clk_outb div div4 vc")
    lines += ["",
              f"xpll {tied(ports, pins)} pll",
              "cload_out clk_out 0 20f",
              "cload_outb clk_outb 0 20f",
              ""]
    lines += initial_conditions(ic)
    lines += control(f"tran 2p {stop:.6e} 0 2p", vectors, data)
    return "\n".join(lines)


def divider_edges(bench, cells, n, band, gain, ic):
    stop, probe = 6e-9, 5.2e-9
    say("step c, timing run with the reference held low to place its first edge")
    deck = loop_deck(bench, cells, "Loop timing run", n, band, gain, ic,
                     reference(probe, width=0.5e-9, period=1e-6), stop, ["v(div)", "v(ref)"], "timing.dat")
    _, wall = bench.run("timing", deck, family="loop")
    waves = read_wrdata(bench.folder / "timing.dat", ["v(div)", "v(ref)"])
    div = crossings(waves["time"], waves["v(div)"], bench.vdd / 2, "rise")
    ref = crossings(waves["time"], waves["v(ref)"], bench.vdd / 2, "rise")
    div = div[(div > 20e-12) & (div < probe)]
    if len(div) == 0 or len(ref) == 0:
        raise SimulationFailed("timing run shows no divider or reference edge")
    buffer_delay = ref[0] - (probe + 10e-12)
    say(f"first divider edge at {div[0] * 1e9:.4f} ns, reference buffer delay {buffer_delay * 1e12:.1f} ps "
        f"({wall:.1f} s)")
    return div, buffer_delay


def measure_loop(bench, waves, n, offset, start, stop):
    vdd, time = bench.vdd, waves["time"]
    ref = crossings(time, waves["v(ref)"], vdd / 2, "rise")
    div = crossings(time, waves["v(div)"], vdd / 2, "rise")
    ring = crossings(time, waves["v(xpll.p1)"], vdd / 2, "rise")
    out = crossings(time, waves["v(clk_out)"], vdd / 2, "rise")
    if len(div) < 2 or len(ref) < 12:
        raise WaveformError(f"too few edges ({len(ref)} reference, {len(div)} divider)")

    # Compare each reference edge from the first judged one with the divider edge expected ahead of it
    shifted = ref - offset
    judged = (ref > start - TREF / 4) & (shifted < div[-1] + TREF / 2)
    times, errors = phase_error(shifted[judged], div)
    times = times + offset
    results = {"initial_error_ps": errors[0] * 1e12}
    tolerance = bench.args.tolerance * 1e-12
    last = ref[judged][-11:]
    counts = cycles_per_reference(last, ring)
    tail = errors[-10:]
    steady = settled(errors, 10, tolerance)
    settle = settling_time(times, errors, tolerance)
    results["settle_ns"] = (settle - times[0]) * 1e9 if math.isfinite(settle) else math.inf
    results["phase_error_ps"] = float(tail.mean()) * 1e12
    results["phase_error_pp_ps"] = float(tail.max() - tail.min()) * 1e12
    results["ref_delay_ps"] = (offset - float(tail.mean())) * 1e12
    window = (time >= last[0]) & (time <= last[-1])
    results["vc_final"] = float(np.mean(waves["v(vc)"][window]))
    counted = bool(np.all(counts == n))
    say(f"ring cycles in the last 10 reference periods: {' '.join(str(count) for count in counts)}")
    say(f"phase error over the last 10 cycles: mean {results['phase_error_ps']:+.2f} ps, "
        f"peak to peak {results['phase_error_pp_ps']:.2f} ps, settled within {bench.args.tolerance:g} ps: {steady}")

    results["locked"] = int(counted and steady and math.isfinite(settle) and time[-1] >= 0.999 * stop)

    # Measure the spur over the last 12 reference periods
    try:
        spur_edges = out[out >= ref[judged][-13]] if len(ref[judged]) >= 13 else out[out >= last[0]]
        results["spur_dbc"] = spur_dbc(spur_edges, FREF)
    except WaveformError as error:
        say(f"no spur measured: {error}")

    # Average the supply power over the last 10 cycles
    results["power_mw"] = average_power(time, waves["i(vmeter)"], vdd, last[0], last[-1]) * 1e3
    return results


def main():
    parser = argparse.ArgumentParser(description="Closed loop of the clock multiplier at one corner.")
    parser.add_argument("--corner", default="tt", help="corner when SIGNOFF_HEADER is not set")
    parser.add_argument("--folder", default=str(ROOT / "build" / "loop"), help="run folder when SIGNOFF_DIR is not set")
    parser.add_argument("--n", type=int, default=16, choices=sorted(NSEL))
    parser.add_argument("--stop", default="250n", help="closed-loop run length")
    parser.add_argument("--prerun", default="1u", help="bias pre-run length")
    parser.add_argument("--sweep-stop", default="3n", help="length of each ring sweep run after the first")
    parser.add_argument("--sweep-settle", default="30n", help="length of the first ring sweep run")
    parser.add_argument("--behavioural", default="none",
                        help="blocks to replace by their behavioural models: a list such as ring,divider, "
                             "or all, missing, none")
    parser.add_argument("--no-fit", action="store_true",
                        help="keep the behavioural ring's own law even when a transistor ring exists")
    parser.add_argument("--band", type=int, help="skip the sweep and use this band (needs --gain and --vc)")
    parser.add_argument("--gain", type=int)
    parser.add_argument("--vc", type=float)
    parser.add_argument("--step", type=float, default=100.0, help="initial phase error in ps, divider late")
    parser.add_argument("--tolerance", type=float, default=5.0, help="settling band in ps")
    parser.add_argument("--kick", action="append", default=[], metavar="NODE=VOLTS",
                        help="extra .ic to start the ring, e.g. xpll.xring.rp1=0.3 (repeatable)")
    args = parser.parse_args()
    args.stop, args.prerun = seconds(args.stop), seconds(args.prerun)
    args.sweep_stop, args.sweep_settle = seconds(args.sweep_stop), seconds(args.sweep_settle)
    target = args.n * FREF
    try:
        args.kick = [(node.strip().lower(), float(volts)) for node, volts in (item.split("=") for item in args.kick)]
    except ValueError:
        parser.error("--kick takes NODE=VOLTS")

    try:
        bench = Bench(args)
        behavioural, present = select_blocks(bench.netlist, args.behavioural)
        say(f"transistor blocks: {', '.join(b for b in BLOCKS if b not in behavioural) or 'none'}; "
            f"behavioural: {', '.join(b for b in BLOCKS if b in behavioural) or 'none'}")

        # Fit the behavioural ring to the transistor ring when there is one
        fit_ring = "ring" in behavioural and "ring" in present and not args.no_fit
        sweep_behavioural = behavioural - {"ring"} if fit_ring else behavioural
        sweep_cells = write_cells(bench, "cells_sweep.spice", sweep_behavioural)
        bias_ic, presets = settle_bias(bench, sweep_cells, args.prerun, args.n)
        kick = dict(args.kick)

        if args.band is not None:
            if args.gain is None or args.vc is None:
                raise SimulationFailed("--band needs --gain and --vc")
            band, gain, vc = args.band, args.gain, args.vc
            say(f"step b skipped, band {band}, gain {gain}, vc {vc:.4f} V as given")
            ring_fit = None
        else:
            sweep = RingSweep(bench, sweep_cells, bias_ic, kick, args.n)
            band, gain, vc, found = choose_codes(sweep, target)
            ring_fit = None
            if fit_ring:
                model = dict(re.findall(r"\b(fmin|fmax)=([0-9.eE+-]+)", behavioural_text("ring")))
                low, high = float(model["fmin"]), float(model["fmax"])
                scale = found["f_pivot"] / (low * (high / low) ** (band / 15))
                ring_fit = {"fmin": low * scale, "fmax": high * scale, "kr": found["kvco8"] / found["f_pivot"]}
                say(f"behavioural ring fitted: band {band} at {found['f_pivot'] / 1e9:.4f} GHz, "
                    f"kr {ring_fit['kr']:.4f} /V at gain 8")

        loop_cells = write_cells(bench, "cells_loop.spice", behavioural, ring_fit)
        ic = dict(bias_ic)
        ic.update(kick)
        if args.band is None:
            # Start the loop from the sweep state at the chosen band, so the ring, divider and buffer
            # begin settled and in step with each other
            state = sweep.states.get((band, 8, "vpivot"), sweep.state)
            ports = {"xpll.div": "div", "xpll.div4": "div4", "xpll.clk_out": "clk_out", "xpll.clk_outb": "clk_outb"}
            ic.update({ports.get(node, node): value for node, value in state.items()
                       if not (fit_ring and node.startswith("xpll.xring."))})
            bench.from_zero.add("loop")
            say(f"closed loop starts with uic from the sweep state at band {band}, {len(ic)} nodes")
        ic.update({"vc": vc, "xpll.vs": vc})

        # Place the reference against the first divider edge
        # Only the first edge of the timing run counts, because the held reference pulls vc down at
        # the first transfer. Before that edge the detector may already be evaluating. When no grid
        # edge falls there, an extra early edge stops the discharge, so vs keeps its start value.
        offset = (1 - vc / bench.vdd) * TREF
        div, buffer_delay = divider_edges(bench, loop_cells, args.n, band, gain, ic)
        first_judged = div[0] + offset - args.step * 1e-12
        grid = first_judged - TREF * math.floor((first_judged - 0.1e-9) / TREF)
        edges = list(np.arange(grid, args.stop, TREF))
        if first_judged - TREF >= 0.1e-9:
            ic["xpll.vs"] = min(bench.vdd, vc + bench.vdd * (first_judged - TREF) / TREF)
            say(f"reference grid from {grid * 1e9:.4f} ns, vs starts at {ic['xpll.vs']:.4f} V "
                f"to meet vc at the first edge")
        else:
            edges.insert(0, 40e-12 + buffer_delay)
            say(f"reference grid from {grid * 1e9:.4f} ns, with an extra edge at 40 ps")
        say(f"expected delay of ref after div {offset * 1e12:.0f} ps from vc, first judged edge at "
            f"{first_judged * 1e9:.4f} ns, {args.step:g} ps early")

        # Close the loop
        vectors = ["v(ref)", "v(div)", "v(xpll.p1)", "v(vc)", "v(xpll.vs)", "v(clk_out)", "i(vmeter)"]
        deck = loop_deck(bench, loop_cells, f"Closed loop at N = {args.n}", args.n, band, gain, ic,
                         reference_pwl(edges, buffer_delay, bench.vdd, args.stop), args.stop, vectors,
                         "loop.dat")
        say(f"step c, closed loop over {args.stop * 1e9:.0f} ns, trap, 2 ps steps at most")
        log, wall = bench.run("loop", deck, family="loop")
        steps = re.search(r"Accepted timepoints\s*=\s*(\d+)", log) or re.search(r"Transient timepoints\s*=\s*(\d+)", log)
        if not steps:
            raise SimulationFailed("closed-loop log has no time-point count")
        steps = int(steps[1])
        waves = read_wrdata(bench.folder / "loop.dat", vectors)
        if waves["time"][-1] < 0.999 * args.stop:
            raise SimulationFailed(f"closed loop stopped at {waves['time'][-1] * 1e9:.3f} ns")
        devices = count_devices([loop_cells.read_text(), (ROOT / "analog" / "pll.sp").read_text(),
                                 deck.split("\n", 1)[1]])
        say(f"closed loop took {wall:.1f} s for {steps} steps with {devices} transistors")

        # Measure the last 10 reference cycles
        say("step d, measuring the last 10 reference cycles")
        try:
            results = measure_loop(bench, waves, args.n, offset, first_judged, args.stop)
        except WaveformError as error:
            say(f"no lock measured: {error}")
            results = {"locked": 0}
    except (SimulationFailed, WaveformError) as error:
        say(f"failed: {error}")
        return 1

    say(f"initial phase error {results.get('initial_error_ps', float('nan')):+.1f} ps")
    figure("locked", results["locked"])
    for name in ("settle_ns", "phase_error_ps", "phase_error_pp_ps", "ref_delay_ps", "vc_final", "spur_dbc",
                 "power_mw"):
        if name in results and math.isfinite(results[name]):
            figure(name, float(results[name]))
    figure("wall_s", float(wall))
    figure("steps", steps)
    figure("devices", devices)
    if devices:
        figure("cost_us", wall / devices / steps * 1e6)
    figure("band", band)
    figure("gain", gain)
    figure("n", args.n)
    figure("behavioural_blocks", len(behavioural))
    return 0


if __name__ == "__main__":
    sys.exit(main())
