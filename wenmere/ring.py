"""Ring tuning table."""
import math
import re
import time
from pathlib import Path

import numpy as np

from wenmere.blocks import MeasurementError, internal_nodes, subcircuit
from wenmere.measure import WaveformError, crossings, read_wrdata
from wenmere.spice import ROOT, SimulationFailed, with_mismatch

BANDS = 16
GAIN_MAX = 15
SEARCH_GAIN = 8
SEARCH_N = (12, 16, 20)
FREF = 250e6
BAND_RATIO = 1.074

# Trim target: the loop's Kvco of 0.91 GHz/V at 4 GHz, and the two Delta-count targets either side of it
TRIM_KVCO_PER_F = 0.2275
TRIM_SPREAD = 0.02

# Run plan, in seconds and cycles
START_S = 3e-9
SETTLE_S = 2e-9
# A window of 3.5 cycles at 0.75 of the guess holds three rising edges, so two cycles, in any phase;
# 2.5 held only two edges in some phases once a point ran 12 % below the guess
WINDOW_CYCLES = 3.5
STEPS_PER_CYCLE = 40
MAX_STEP_S = 4.5e-12
STEP_RETRIES = 2
EDGE_S = 20e-12

# Start-up case: band 8 and gain 8 with vc at vpivot, as the start step leaves the ring, from every
# node at zero with 1 mV between the sides of stage 1, over fixed threshold mismatch seeds
START_BAND = 8
START_IMBALANCE_V = 1e-3
START_STOP_S = 5e-9
START_JUDGE_S = 2e-9
START_SEEDS = tuple(range(1, 9))
START_SIGMA_MV = 30.0
START_CELLS = frozenset({"ring", "ring_reference", "bias"})
# Mode limits as shares of vdd. A differential stage swings p - n by about 1.98 with about 0.14 of
# common-mode ripple. Sine-like sides need to be more than 97 degrees apart for a swing of 1.5, and
# square sides that are only a little apart swing fully but ripple by a whole vdd.
START_DIFF_MIN = 1.5
START_CM_MAX = 0.5
START_SWING_MIN = 0.5
STAGES = (("p1", "n1"), ("p2", "n2"), ("p3", "n3"))


# Reference settling run: en rises after REFERENCE_DELAY_S and the run ends on a whole reference
# cycle, in the phase every band run starts in. The settling time is the last 4 ns cycle mean of the
# branch current more than REFERENCE_TOLERANCE from the mean of the last 40 cycles.
REFERENCE_DELAY_S = 4e-9
REFERENCE_STOP_S = 1.604e-6
REFERENCE_STEP_S = 5e-12
REFERENCE_TOLERANCE = 1e-3
REFERENCE_CYCLE_S = 4e-9

# Bias node voltages from each session's operating point, keyed by its header and cells
_BIAS_NODES = {}

# Ring reference node voltages and settling figures from each session's settling run
_REFERENCE = {}


class TableError(ValueError):
    """A ring table or band curve that cannot be reduced."""


def code_bits(code):
    if not 0 <= code <= GAIN_MAX or int(code) != code:
        raise ValueError(f"code {code!r} is not an integer from 0 to {GAIN_MAX}")
    return [(int(code) >> bit) & 1 for bit in (3, 2, 1, 0)]


def presets(session, say=print):
    """The bias block's vlo, vpivot and vhi at the session's corner, from an operating point.

    Where the operating point fails, the values come from the end of a 20 ns start-up from zero.
    """
    lines = ["Bias presets", *session.includes(), "",
             "vsupply vdd 0 {vdd}",
             "xbias vdd 0 vdd 0 ipd ivco vlo vpivot vhi bias",
             "* The resistor on ivco stands in for the ring's mirror device",
             "rivco vdd ivco {6k*rscale}",
             ".options rshunt=1e12 gmin=1e-11"]
    try:
        log = session.run("ring_presets", "\n".join(lines + [".control", "op", "print all", ".endc", ".end", ""]))
        nodes = {name: float(value) for name, value in
                 re.findall(r"(?m)^\s*(xbias\.[\w.]+|vlo|vpivot|vhi)\s*=\s*([-+0-9.eE]+)\s*$", log)}
    except SimulationFailed:
        say("ring: the bias has no operating point here; its presets come from a 20 ns start-up from zero")
        session.run("ring_presets_startup", "\n".join(lines + [
            ".control", "set filetype=ascii", "tran 10p 20n 0 10p uic", "write ring_presets_startup.raw",
            ".endc", ".end", ""]))
        nodes = {name: value for name, value in last_values(session.folder / "ring_presets_startup.raw").items()
                 if name.startswith("xbias.") or name in ("vlo", "vpivot", "vhi")}
    _BIAS_NODES[_key(session)] = nodes
    try:
        found = {name: nodes[name] for name in ("vlo", "vpivot", "vhi")}
    except KeyError as missing:
        raise SimulationFailed(f"the bias run gave no preset {missing}") from None
    if not 0 < found["vlo"] < found["vpivot"] < found["vhi"] < session.vdd:
        raise SimulationFailed(f"presets out of order: {found}")
    say("ring: presets vlo {vlo:.4f} V, vpivot {vpivot:.4f} V, vhi {vhi:.4f} V".format(**found))
    return found


def last_values(path):
    """Node voltages at the last point of an ASCII raw file, by plain node name."""
    text = Path(path).read_text(errors="replace") if Path(path).is_file() else ""
    head, _, values = text.partition("Values:")
    count = re.search(r"No\. Variables:\s*(\d+)", head)
    if not count or not values.strip():
        raise SimulationFailed(f"{path}: not an ASCII raw file with values")
    count = int(count[1])
    variables = re.findall(r"(?m)^\s*\d+\s+(\S+)\s+(\S+)", head.split("Variables:")[-1])[:count]
    numbers = values.split()
    points = len(numbers) // (count + 1)
    if points < 1 or len(variables) != count:
        raise SimulationFailed(f"{path}: garbled raw file")
    last = numbers[(points - 1) * (count + 1) + 1:points * (count + 1)]
    found = {}
    for (name, kind), value in zip(variables, last):
        plain = name.lower()[2:-1] if name.lower().startswith("v(") and name.endswith(")") else name.lower()
        if kind == "voltage" and "#" not in plain:
            found[plain] = float(value)
    return found


def _key(session):
    return (str(getattr(session, "header", "")), str(getattr(session, "netlist", "")))


def bias_start(session):
    """.ic lines that start the bias block from its own operating point."""
    if _key(session) not in _BIAS_NODES:
        presets(session, say=lambda text: None)
    words = [f"v({name})={value:.6g}" for name, value in sorted(_BIAS_NODES[_key(session)].items())]
    return [".ic " + " ".join(words[first:first + 4]) for first in range(0, len(words), 4)]


def _cells(session):
    """The text of the session's cells, which must be readable."""
    netlist = getattr(session, "netlist", None)
    if not netlist:
        raise SimulationFailed("the session names no cells, so the ring's reference cannot be found")
    try:
        return Path(netlist).read_text()
    except OSError as error:
        raise SimulationFailed(f"the cells {netlist} cannot be read: {error}") from None


def places_reference(session):
    """Whether the session's ring takes its current from a ring_reference.

    It does when its cells define ring_reference or the ring places one. A session that names no cells
    has no ring of its own to place.
    """
    if getattr(session, "netlist", None) is None:
        return False
    text = _cells(session)
    if re.search(r"(?im)^\.subckt\s+ring_reference\b", text):
        return True
    try:
        _, body = subcircuit(text, "ring")
    except MeasurementError:
        return False
    return any(line.split()[0].lower().startswith("x") and
               [word for word in line.split() if "=" not in word][-1].lower() == "ring_reference" for line in body)


def reference_nodes(session):
    """Internal nodes of the ring's reference; unreadable cells or cells without the cell are an error."""
    text = _cells(session)
    try:
        return internal_nodes(text, "ring_reference")
    except MeasurementError:
        raise SimulationFailed(f"the cells {session.netlist} have no subcircuit ring_reference") from None


def reference_deck(session, nodes, data):
    """The ring's reference from enable on its bias and the ring's own tail bias, into a copy of Ndn."""
    lines = ["Ring reference settling from enable", *session.includes(), ""] + bias_lines()
    lines += ["* Enable after the bias has started",
              f"ven en 0 pwl(0 0 {REFERENCE_DELAY_S:.3e} 0 {REFERENCE_DELAY_S + EDGE_S:.3e} {{vdd}})",
              "cw_en en 0 {0.15f*cscale*wscale}", "",
              "* The ring's ivco diode, tail bias and reference branch",
              "nivco ivco ivco vdd vdd pmos_lvt l=40n nfin=14",
              "nbnf bn ivco vdd vdd pmos_lvt l=40n nfin=2",
              "nbn bn bn 0 0 nmos_lvt l=40n nfin=28",
              "xreference vdd 0 en ref dn bn ring_reference",
              "ndn dn dn branch 0 nmos_lvt l=40n nfin=192",
              "vbranch branch 0 0",
              "cdn dn 0 {600f*cscale}",
              "cw_dn dn 0 {0.15f*cscale*wscale}",
              "cw_bn bn 0 {0.15f*cscale*wscale}", ""]
    lines += bias_start(session)
    vectors = [f"v(xreference.{node})" for node in nodes]
    lines += ["", ".options method=trap abstol=1e-9 rshunt=1e12",
              ".control", "set wr_singlescale", "set wr_vecnames",
              f"save i(vbranch) v(dn) {' '.join(vectors)}",
              f"tran {REFERENCE_STEP_S:.3e} {REFERENCE_STOP_S:.6e} 0 {REFERENCE_STEP_S:.3e} uic",
              f"wrdata {data} i(vbranch)",
              "let last = length(time) - 1"]
    for node, vector in zip(["dn"] + nodes, ["v(dn)"] + vectors):
        lines += [f"let level = {vector}[last]", f'echo "reference {node} = $&level"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def settling(time, current, start, cycle=REFERENCE_CYCLE_S, tolerance=REFERENCE_TOLERANCE, tail=40):
    """Final cycle-mean current and the time from start until every later cycle mean stays within tolerance."""
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    ends = np.arange(start + cycle, time[-1] + 1e-15, cycle)
    if len(ends) < tail + 1:
        raise WaveformError(f"settling: fewer than {tail + 1} cycles after {start * 1e9:.3f} ns")
    means = np.array([current[(time > end - cycle) & (time <= end)].mean() for end in ends])
    final = float(means[-tail:].mean())
    if final == 0 or not np.isfinite(final):
        raise WaveformError("settling: the current does not settle to a positive level")
    outside = np.nonzero(np.abs(means / final - 1) > tolerance)[0]
    settle = float(ends[outside[-1]] - start) if len(outside) else 0.0
    if len(outside) and outside[-1] >= len(means) - tail:
        raise WaveformError(f"settling: still outside {tolerance:g} in the last {tail} cycles")
    return final, settle


def reference_start(session, say=None):
    """.ic lines that start the ring's reference settled, as the sequencer's start step leaves it.

    The first call in a session runs the reference from enable and keeps its node voltages at the end,
    its branch current and its settling time.
    """
    if not places_reference(session):
        return []
    nodes = reference_nodes(session)
    key = _key(session)
    if key not in _REFERENCE:
        data = "reference_settling.dat"
        log = session.run("reference_settling", reference_deck(session, nodes, data))
        levels = {name: float(value) for name, value in
                  re.findall(r"(?m)^reference\s+(\S+)\s*=\s*([-+0-9.eE]+)\s*$", log)}
        missing = [node for node in ["dn"] + nodes if node not in levels]
        if missing:
            raise SimulationFailed(f"the reference run gave no level for {', '.join(missing)}")
        waves = read_wrdata(session.folder / data, ["i(vbranch)"])
        current, settle = settling(waves["time"], waves["i(vbranch)"], REFERENCE_DELAY_S)
        _REFERENCE[key] = {"levels": levels, "current": current, "settle": settle}
        if say:
            say(f"ring: reference branch {current * 1e6:.2f} uA, within {100 * REFERENCE_TOLERANCE:g} % of it "
                f"{settle * 1e9:.0f} ns after enable")
    levels = reference_levels(session)
    # Give vdd its level too, because with uic a capacitor to vdd takes its initial charge against
    # zero on vdd, and Cfilter would then start vgate a whole vdd too high
    words = [f"v(vdd)={session.vdd:.6g}"] + [f"v({node})={level:.6g}" for node, level in levels.items()]
    return [".ic " + " ".join(words[first:first + 4]) for first in range(0, len(words), 4)]


def reference_levels(session, prefix="xring"):
    """Settled node voltages of the ring's reference and branch, named under the ring instance prefix.

    A ring without its own reference has no levels to give, which is an error here, since every
    caller holds them.
    """
    found = _REFERENCE.get(_key(session))
    if found is None:
        if not reference_start(session):
            raise SimulationFailed("the session's ring has no ring_reference, so there are no levels to hold")
        found = _REFERENCE[_key(session)]
    levels = found["levels"]
    result = {f"{prefix}.dn": levels["dn"]}
    result.update({f"{prefix}.xreference.{node}": level for node, level in levels.items() if node != "dn"})
    return result


def reference_figures(session):
    """Branch current and settling time of the session's reference run, when it has one."""
    return _REFERENCE.get(_key(session))


def point_order(gain_codes, vc_values):
    """(gain, vc) points in an order that keeps each step short: vc ascends at one code, descends at the next."""
    order = []
    for index, gain in enumerate(sorted(set(gain_codes))):
        values = sorted(set(vc_values))
        order += [(gain, vc) for vc in (values if index % 2 == 0 else values[::-1])]
    return order


def guess(band, known):
    """Expected frequency of a band, from the nearest band already measured."""
    if not known:
        return 1.7e9 * BAND_RATIO ** band
    nearest = min(known, key=lambda other: abs(other - band))
    return known[nearest] * BAND_RATIO ** (band - nearest)


def schedule(points, f_guess):
    """Start time, window start and window stop of each point, and the run's stop time."""
    window = WINDOW_CYCLES / (0.75 * f_guess)
    plan, now = [], 0.0
    for index, point in enumerate(points):
        settle = START_S if index == 0 else SETTLE_S
        plan.append((point, now, now + settle, now + settle + window))
        now += settle + window
    return plan, now


def pwl(levels, starts, name, node, scale="1"):
    """A PWL source holding each level from its start time, with 20 ps steps."""
    words = [f"0 {{{levels[0]}*{scale}}}"]
    for previous, level, start in zip(levels, levels[1:], starts[1:]):
        if level != previous:
            words += [f"{start:.6e} {{{previous}*{scale}}}", f"{start + EDGE_S:.6e} {{{level}*{scale}}}"]
    lines = [f"{name} {node} 0 pwl("]
    for first in range(0, len(words), 6):
        lines.append("+ " + " ".join(words[first:first + 6]))
    lines[-1] += ")"
    return lines


def load_includes(session):
    """The session's includes, and the divider's schematic when the session's cells lack its first stage."""
    lines = session.includes()
    netlist = getattr(session, "netlist", None)
    if netlist and not re.search(r"(?im)^\.subckt\s+divider_tspc\b", Path(netlist).read_text()):
        lines.append(f".include {ROOT / 'analog' / 'divider.sp'}")
    return lines


def max_step(f_guess):
    """Largest time step for a band expected near f_guess."""
    # Cap the step, because the first cycles after the start run near 10 GHz at every band
    return min(MAX_STEP_S, 1 / (1.4 * f_guess * STEPS_PER_CYCLE))


def bias_lines():
    """Supply, reference and bias as in the top level."""
    return ["vsupply vdd 0 {vdd}", "",
            "* Reference through 1k",
            "* An inverter pair here stopped the operating point at ff on its middle node.",
            "vref refs 0 pulse(0 {vdd} 0.5n 20p 20p 1.98n 4n)",
            "rref refs ref {1k*rscale}",
            "cw_ref ref 0 {1f*cscale*wscale}", "",
            "* Bias as in the top level",
            "xbias vdd 0 vdd ref ipd ivco vlo vpivot vhi bias",
            "cw_ipd ipd 0 {1f*cscale*wscale}",
            "cw_ivco ivco 0 {1f*cscale*wscale}",
            "cw_vlo vlo 0 {0.15f*cscale*wscale}",
            "cw_vpivot vpivot 0 {0.15f*cscale*wscale}",
            "cw_vhi vhi 0 {0.15f*cscale*wscale}", ""]


def ring_lines(code_pins):
    """The ring with its band and gain pins, and the divider, buffer and wire loads on its phases."""
    lines = ["", f"xring vdd 0 vc vpivot ivco {code_pins} p1 p2 p3 n1 n2 n3 vdd ref ring", "",
             "* Divider input on p1, its balance load on n1",
             "xfirst vdd 0 p1 st0 divider_tspc",
             "xsecond vdd 0 st0 st1 divider_tspc",
             "cbal n1 0 {0.37f*cscale}",
             "cw_st0 st0 0 {0.15f*cscale*wscale}",
             "cw_st1 st1 0 {0.15f*cscale*wscale}", "",
             "* Buffer input on p2, the same gate load on n2",
             "Nbufn a0 p2 0 0 nmos_lvt l=20n nfin=2 $ as the buffer's input stage",
             "Nbufp a0 p2 vdd vdd pmos_lvt l=20n nfin=3 $ as the buffer's input stage",
             "Ndumn b0 n2 0 0 nmos_lvt l=20n nfin=2 $ gate area of the buffer's dummy",
             "Ndump b0 n2 vdd vdd pmos_lvt l=20n nfin=3 $ gate area of the buffer's dummy",
             "cw_a0 a0 0 {0.15f*cscale*wscale}",
             "cw_b0 b0 0 {0.15f*cscale*wscale}", ""]
    return lines + [f"cw_{net} {net} 0 {{1f*cscale*wscale}}" for net in ("p1", "p2", "p3", "n1", "n2", "n3")]


def start_imbalance():
    """The .ic that puts stage 1's p side 1 mV above its n side, in a run with uic.

    With uic, ngspice keeps an .ic only on a node with a capacitor of its own, as rp1 has.
    """
    return [f".ic v(xring.rp1)={START_IMBALANCE_V * 1e3:g}m"]


def band_deck(session, band, plan, stop, tmax, data):
    """One transient at one band, stepping gain code and vc through the plan."""
    bits = code_bits(band)
    starts = [start for _, start, _, _ in plan]
    lines = [f"Ring band {band} stepped through gain and vc", *load_includes(session), ""] + bias_lines()
    lines += ["* Control voltage through 1k onto the slave capacitor"]
    lines += pwl([f"{vc:.6g}" for (_, vc), _, _, _ in plan], starts, "vvc", "vcsource")
    lines += ["rvc vcsource vc {1k*rscale}",
              "chold vc 0 {100f*cscale}",
              "cw_vc vc 0 {1f*cscale*wscale}", "",
              "* Codes"]
    for position, bit in enumerate((3, 2, 1, 0)):
        levels = [str(code_bits(gain)[position]) for (gain, _), _, _, _ in plan]
        lines += pwl(levels, starts, f"vgain{bit}", f"gain{bit}", "vdd")
    band_pins = " ".join("vdd" if value else "0" for value in bits)
    lines += ring_lines(f"{band_pins} gain3 gain2 gain1 gain0")
    lines += ["",
              "* Start the bias from its own operating point and every other node from zero",
              "* The operating point of the whole deck failed at ff with nan in the models on most bands, so",
              "* the run starts with uic. The ring starts itself from 1 mV between the sides of stage 1, and its",
              "* reference from the end of its own settling run."]
    lines += bias_start(session) + reference_start(session)
    lines += start_imbalance() + ["",
              ".options method=trap abstol=1e-9 rshunt=1e12",
              ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran 1p {stop:.6e} 0 {tmax:.3e} uic",
              f"wrdata {data} v(p1) v(vc)",
              "rusage totiter",
              ".endc", ".end", ""]
    return "\n".join(lines)


def window_frequency(edges, start, stop):
    """Frequency from the rising edges inside [start, stop], over an even number of cycles.

    The divider's first stage loads p1 differently on alternate cycles, so odd counts are dropped.
    """
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= start) & (edges <= stop)]
    cycles = len(inside) - 1
    cycles -= cycles % 2
    if cycles < 2:
        raise WaveformError(f"fewer than two cycles between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    return cycles / (inside[cycles] - inside[0])


def run_stepped(session, name, make_deck, tmax, caps, say, label):
    """Run the deck that make_deck builds for a largest step, shortening the step when Newton stalls.

    A stall at ff during start-up with 4.5 ps steps is the case met. caps keeps the step that ran.
    """
    for attempt in range(STEP_RETRIES + 1):
        try:
            return session.run(name, make_deck(tmax))
        except SimulationFailed as error:
            if attempt == STEP_RETRIES or "timestep too small" not in str(error).lower():
                raise
            tmax /= 1.5
            caps["max_step"] = tmax
            say(f"ring: {label} stopped on a time step too small; running it again with steps of at most "
                f"{tmax * 1e12:.1f} ps")


def measure_band(session, band, points, known=None, say=print, tag="ring", caps=None):
    """Frequency at each (gain, vc) point of one band, from one transient.

    known maps bands to frequencies already measured, and caps holds the largest time step that ran;
    both are updated, so a sweep passes them from band to band.
    """
    known = {} if known is None else known
    caps = {} if caps is None else caps
    f_guess = guess(band, known)
    plan, stop = schedule(points, f_guess)
    name = f"{tag}_band{band}"
    data = f"{name}.dat"
    began = time.monotonic()
    tmax = min(max_step(f_guess), caps.get("max_step", MAX_STEP_S))
    run_stepped(session, name, lambda step: band_deck(session, band, plan, stop, step, data), tmax, caps, say,
                f"band {band}")
    wall = time.monotonic() - began
    waves = read_wrdata(session.folder / data, ["v(p1)", "v(vc)"])
    edges = crossings(waves["time"], waves["v(p1)"], session.vdd / 2, "rise")
    result = {}
    for (gain, vc), _, begin, end in plan:
        frequency = window_frequency(edges, begin, end)
        inside = (waves["time"] >= begin) & (waves["time"] <= end)
        reached = float(np.mean(waves["v(vc)"][inside]))
        if abs(reached - vc) > 2e-3:
            raise SimulationFailed(f"band {band}: vc reached {reached:.4f} V, not {vc:.4f} V")
        result[(gain, vc)] = frequency
    known.setdefault(band, float(np.mean(list(result.values()))))
    say(f"ring: band {band:2d} " + " ".join(f"g{gain}@{vc:.3f}:{frequency / 1e9:.4f}"
                                          for (gain, vc), frequency in result.items())
        + f" GHz ({stop * 1e9:.1f} ns, {wall:.1f} s)")
    return result


def sweep(session, bands, points, say=print, known=None, tag="ring", caps=None):
    """Frequencies {band: {(gain, vc): Hz}} from one transient a band, in ascending band order."""
    known = {} if known is None else known
    caps = {} if caps is None else caps
    found = {}
    for band in sorted(set(bands)):
        found[band] = measure_band(session, band, points, known, say, tag, caps)
    return found


def table_from(found, bands, gain_codes, vc_values):
    """The parameter file's ring section from sweep results."""
    gains, values = sorted(set(gain_codes)), sorted(set(vc_values))
    try:
        f_hz = [[[found[band][(gain, vc)] for vc in values] for gain in gains] for band in bands]
    except KeyError as missing:
        raise TableError(f"sweep results lack point {missing}") from None
    return {"vc_v": values, "gain_codes": gains, "f_hz": f_hz}


def measure_table(session, bands, gain_codes, vc_values, say=print):
    """Ring table f(band, gain, vc) in the parameter file's form, f_hz[band index][gain index][vc index]."""
    bands = list(bands)
    if len(set(bands)) != len(bands) or any(not 0 <= band < BANDS for band in bands):
        raise ValueError(f"bands must be distinct codes from 0 to {BANDS - 1}: {bands}")
    for code in gain_codes:
        code_bits(code)
    if len(set(vc_values)) < 2:
        raise ValueError("vc_values needs two distinct voltages or more")
    found = sweep(session, bands, point_order(gain_codes, vc_values), say, tag="table")
    return table_from(found, bands, gain_codes, vc_values)


def search_view(session, vpivot, say=print):
    """Frequency of every band at vpivot and gain 8, as the band search sees it."""
    found = sweep(session, range(BANDS), [(SEARCH_GAIN, vpivot)], say, tag="search")
    return [found[band][(SEARCH_GAIN, vpivot)] for band in range(BANDS)]


def band_curves(table, gain_code, vlo, vhi):
    """(f at vlo, f at vhi) of every band at one gain code, from a ring table."""
    try:
        values = [float(value) for value in table["vc_v"]]
        gains = [int(code) for code in table["gain_codes"]]
        f_hz = np.asarray(table["f_hz"], dtype=float)
    except (KeyError, TypeError, ValueError) as error:
        raise TableError(f"garbled ring table: {error}") from None
    if f_hz.ndim != 3 or f_hz.shape[1:] != (len(gains), len(values)):
        raise TableError(f"f_hz has shape {f_hz.shape}, expected (bands, {len(gains)}, {len(values)})")
    if not np.all(np.isfinite(f_hz)) or np.any(f_hz <= 0):
        raise TableError("f_hz holds a value that is not a positive number")
    if gain_code not in gains:
        raise TableError(f"gain code {gain_code} is not in the table ({gains})")
    curves = []
    for band in range(f_hz.shape[0]):
        row = f_hz[band, gains.index(gain_code)]
        curves.append((_at(values, row, vlo), _at(values, row, vhi)))
    return curves


def _at(values, row, vc):
    if not values[0] - 1e-9 <= vc <= values[-1] + 1e-9:
        raise TableError(f"vc {vc} V is outside the table ({values[0]} to {values[-1]} V)")
    return float(np.interp(vc, values, row))


def overlap(curves):
    """Least overlap of adjacent bands in percent, and the lower band of that pair.

    curves holds (f at vlo, f at vhi) for bands 0, 1, 2 and so on. The overlap of a pair is the
    upper end of the lower band less the lower end of the upper band, as a share of the wider of
    the two spans, so a pair never reads better than either band allows.
    """
    if len(curves) < 2:
        raise TableError("overlap needs two bands or more")
    worst = None
    for band, (lower, upper) in enumerate(zip(curves, curves[1:])):
        for low, high in (lower, upper):
            if not (math.isfinite(low) and math.isfinite(high)) or high <= low or low <= 0:
                raise TableError(f"band curve ({low}, {high}) does not rise with vc")
        if upper[0] <= lower[0]:
            raise TableError(f"band {band + 1} is not faster than band {band} at vlo")
        span = max(lower[1] - lower[0], upper[1] - upper[0])
        share = 100 * (lower[1] - upper[0]) / span
        if worst is None or share < worst[0]:
            worst = (share, band)
    return worst


def range_ends(found, low, high, vlo, vhi):
    """f_low and f_high of the range rows, each at the worse of the trim's two end codes.

    found maps a band to its {(gain, vc): Hz} points. The ring must cover the range at every code
    the trim can end on, so f_low is the faster of band 0's two points at vlo and f_high the slower
    of band 15's two points at vhi.
    """
    points = []
    for band, vc in ((0, vlo), (BANDS - 1, vhi)):
        try:
            values = [found[band][(code, vc)] for code in (low, high)]
        except (KeyError, TypeError) as missing:
            raise TableError(f"band {band} has no point {missing} at the trim's end codes {low} and {high}") from None
        if not all(isinstance(value, (int, float)) and math.isfinite(value) and value > 0 for value in values):
            raise TableError(f"band {band} holds a frequency that is not a positive number: {values}")
        points.append(values)
    return max(points[0]), min(points[1])


def search_visits(f_pivot, target):
    """Bands the band search counts for a target: four binary steps from band 8, then the final pair.

    A step keeps its band when the band runs at or below the target. The final comparison counts the
    kept band and the one above it, and keeps the nearer, so both are visited.
    """
    if len(f_pivot) != BANDS:
        raise TableError(f"the search needs {BANDS} bands, got {len(f_pivot)}")
    if not all(math.isfinite(value) and value > 0 for value in f_pivot):
        raise TableError("f at vpivot holds a value that is not a positive number")
    code, visited = 0, []
    for bit in (3, 2, 1, 0):
        trial = code | (1 << bit)
        visited.append(trial)
        if f_pivot[trial] <= target:
            code = trial
    final = [code] + ([code + 1] if code < BANDS - 1 else [])
    chosen = min(final, key=lambda band: abs(math.log(f_pivot[band] / target)))
    for band in final:
        if band not in visited:
            visited.append(band)
    return visited, chosen


def trim_code(kvco8, kvco_target):
    """Exact gain code for a target Kvco, from the bank's law Kvco(g) = Kvco(8) (0.5 + g/16)."""
    if not kvco8 > 0:
        raise TableError(f"Kvco at gain 8 is {kvco8}, not positive")
    return 16 * (kvco_target / kvco8 - 0.5)


def trim_bands(f_pivot, divide_ratios=SEARCH_N, fref=FREF):
    """The band that the search keeps for each divide ratio."""
    return {ratio: search_visits(f_pivot, ratio * fref)[1] for ratio in divide_ratios}


def trim_range(f_pivot, kvco8, divide_ratios=SEARCH_N, fref=FREF, kvco_per_f=TRIM_KVCO_PER_F, spread=TRIM_SPREAD):
    """Lowest and highest gain code the trim can end on, with the exact codes behind them.

    kvco8 maps a band to its Kvco at gain 8 and must hold every band the search keeps. For each
    divide ratio the target Kvco is kvco_per_f times the output frequency, moved by the spread
    either way. The trim ends on a code next to the exact one, so the range runs from the floor
    of the lowest exact code to the ceiling of the highest.
    """
    exact = []
    for ratio, band in trim_bands(f_pivot, divide_ratios, fref).items():
        if band not in kvco8:
            raise TableError(f"no Kvco at gain 8 for band {band}, which the search keeps for N = {ratio}")
        for scale in (1 - spread, 1 + spread):
            exact.append(trim_code(kvco8[band], kvco_per_f * scale * ratio * fref))
    low = min(GAIN_MAX, max(0, math.floor(min(exact))))
    high = min(GAIN_MAX, max(0, math.ceil(max(exact))))
    return low, high, exact


def search_max(f_pivot, divide_ratios=SEARCH_N, fref=FREF):
    """Fastest frequency that the band search meets over the divide ratios, and the band of it."""
    fastest = None
    for ratio in divide_ratios:
        visited, _ = search_visits(f_pivot, ratio * fref)
        band = max(visited, key=lambda code: f_pivot[code])
        if fastest is None or f_pivot[band] > fastest[0]:
            fastest = (f_pivot[band], band)
    return fastest


# Start-up case

def start_deck(session, netlist, vpivot, stop, tmax, data):
    """The ring at the start step's band and gain on its bias and loads, every node from zero with uic."""
    lines = ["Ring start-up from equal sides", *session.includes(netlist)]
    if not re.search(r"(?im)^\.subckt\s+divider_tspc\b", Path(netlist).read_text()):
        lines.append(f".include {ROOT / 'analog' / 'divider.sp'}")
    lines += [""] + bias_lines()
    lines += ["* Control voltage at vpivot through 1k onto the slave capacitor, as in the start step",
              f"vvc vcsource 0 {vpivot:.6g}",
              "rvc vcsource vc {1k*rscale}",
              "chold vc 0 {100f*cscale}",
              "cw_vc vc 0 {1f*cscale*wscale}"]
    gain_pins = " ".join("vdd" if value else "0" for value in code_bits(SEARCH_GAIN))
    band_pins = " ".join("vdd" if value else "0" for value in code_bits(START_BAND))
    lines += ring_lines(f"{band_pins} {gain_pins}")
    lines += ["", "* Start every node from zero, the bias too, so that both start together as at power-up",
              "* The ring's reference starts settled, as the start step leaves it."]
    lines += reference_start(session) + start_imbalance()
    phases = " ".join(f"v({phase})" for stage in STAGES for phase in stage)
    lines += ["", ".options method=trap abstol=1e-9 rshunt=1e12",
              ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran 1p {stop:.6e} 0 {tmax:.3e} uic",
              f"wrdata {data} {phases}",
              ".endc", ".end", ""]
    return "\n".join(lines)


def start_mode(time, p, n, vdd, start):
    """Mode of one ring stage from its p and n phases between start and the end of the run.

    Returns the frequency of p in Hz (0 when p does not swing through two cycles), the swing of
    p - n and the peak-to-peak ripple of (p + n)/2, both as shares of vdd, and the mode: stalled,
    in_phase or differential. In the differential mode p - n swings nearly 2 vdd and the common
    mode only by the edges' overlap; in the in-phase mode p and n move together.
    """
    time, p, n = (np.asarray(values, dtype=float) for values in (time, p, n))
    if time.ndim != 1 or time.shape != p.shape or time.shape != n.shape:
        raise WaveformError("start_mode: time, p and n must be 1-D arrays of one length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(p)) and np.all(np.isfinite(n))):
        raise WaveformError("start_mode: a waveform holds nan or inf")
    if not (isinstance(vdd, (int, float)) and math.isfinite(vdd) and vdd > 0):
        raise WaveformError(f"start_mode: vdd {vdd!r} is not a positive number")
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise WaveformError("start_mode: time must rise strictly")
    if not time[0] <= start < time[-1]:
        raise WaveformError(f"start_mode: the window start {start:g} s is outside the run")
    inside = time >= start
    if np.count_nonzero(inside) < 20:
        raise WaveformError(f"start_mode: fewer than 20 points after {start:g} s")

    # Reduce the window
    time, p, n = time[inside], p[inside], n[inside]
    diff_swing = float(np.ptp(p - n)) / vdd
    cm_ripple = float(np.ptp(0.5 * (p + n))) / vdd
    frequency = 0.0
    if np.ptp(p) >= START_SWING_MIN * vdd:
        edges = crossings(time, p, 0.5 * (p.max() + p.min()), "rise")
        try:
            frequency = window_frequency(edges, time[0], time[-1])
        except WaveformError:
            frequency = 0.0

    # Classify
    if frequency == 0.0:
        mode = "stalled"
    elif diff_swing >= START_DIFF_MIN and cm_ripple <= START_CM_MAX:
        mode = "differential"
    else:
        mode = "in_phase"
    return {"frequency": frequency, "diff_swing": diff_swing, "cm_ripple": cm_ripple, "mode": mode}


def start_run(waves, vdd, start):
    """The start-up result of one run: the frequency at p1, the worst stage's swing and ripple, and
    differential only when every stage is."""
    stages = []
    for p_name, n_name in STAGES:
        try:
            p, n = waves[f"v({p_name})"], waves[f"v({n_name})"]
        except KeyError as missing:
            raise WaveformError(f"start_run: no waveform {missing}") from None
        stages.append(start_mode(waves["time"], p, n, vdd, start))
    modes = [stage["mode"] for stage in stages]
    if all(mode == "differential" for mode in modes):
        mode = "differential"
    elif "stalled" in modes:
        mode = "stalled"
    else:
        mode = "in_phase"
    return {"frequency": stages[0]["frequency"], "diff_swing": min(stage["diff_swing"] for stage in stages),
            "cm_ripple": max(stage["cm_ripple"] for stage in stages), "mode": mode}


def start_summary(runs):
    """Figures of the start-up case from its runs, keyed by seed.

    Counts the runs that rest in phase or stall, and takes the least differential swing, the most
    common-mode ripple and the frequency span over every run.
    """
    if not runs:
        raise TableError("the start-up case has no runs")
    results = list(runs.values())
    for result in results:
        if result.get("mode") not in ("differential", "in_phase", "stalled"):
            raise TableError(f"start-up run with mode {result.get('mode')!r}")
        for key in ("frequency", "diff_swing", "cm_ripple"):
            value = result.get(key)
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
                raise TableError(f"start-up run with {key} {value!r}")
    running = [result["frequency"] for result in results if result["frequency"] > 0]
    return {"seeds": len(results),
            "in_phase": sum(result["mode"] != "differential" for result in results),
            "diff_swing_min": min(result["diff_swing"] for result in results),
            "cm_ripple_max": max(result["cm_ripple"] for result in results),
            "f_min": min(running) if running else 0.0,
            "f_max": max(running) if running else 0.0}


def gain_units_apart(netlist):
    """The netlist with each gain unit of the ring placed as a subcircuit of its own, and their names.

    The unit's fin counts follow its weight parameter, which a mismatch draw cannot read, and
    instances of one subcircuit share its drawn offsets. Each copy therefore has its fin counts
    worked out for its instance's weight.
    """
    lines = netlist.splitlines()
    start = next((index for index, line in enumerate(lines) if re.match(r"(?i)\s*\.subckt\s+ring_gain\s", line)), None)
    if start is None:
        raise SimulationFailed("the netlist has no subcircuit ring_gain")
    stop = next((index for index in range(start, len(lines)) if re.match(r"(?i)\s*\.ends\b", lines[index])), None)
    if stop is None:
        raise SimulationFailed("the subcircuit ring_gain has no .ends")
    header = re.sub(r"(?i)\s+weight\s*=\s*\S+", "", lines[start]).split()
    body = lines[start + 1:stop]
    instance = re.compile(r"(?i)^(x\S+)(\s.*\s)ring_gain\s+weight\s*=\s*(\d+)\s*$")
    copies, names, result = [], [], []
    for line in lines:
        match = instance.match(line)
        if not match:
            result.append(line)
            continue
        name, weight = f"ring_gain_{match[1].lower()}", int(match[3])
        result.append(f"{match[1]}{match[2]}{name}")
        names.append(name)
        copies.append(" ".join([header[0], name] + header[2:]) + f" weight={weight}")
        for device in body:
            fins = re.search(r"(?i)\bnfin\s*=\s*\{([^}]*)\}", device)
            if fins:
                factor = re.fullmatch(r"\s*(\d+)\s*\*\s*weight\s*", fins[1], re.I)
                if not factor:
                    raise SimulationFailed(f"ring_gain: cannot work out nfin={{{fins[1]}}}")
                device = device[:fins.start()] + f"nfin={int(factor[1]) * weight}" + device[fins.end():]
            copies.append(device)
        copies.append(f".ends {name}")
    if not names:
        raise SimulationFailed("the netlist places no gain unit of the ring")
    return "\n".join(result + copies) + "\n", names


def in_name_order(netlist):
    """The netlist with its subcircuits sorted by name, after any lines outside them.

    A mismatch draw visits devices in file order, and signoff lists the cells in an order of its own,
    so sorting keeps each seed's offsets on the same devices in hand runs and in sign-off.
    """
    outside, blocks, current = [], {}, None
    for line in netlist.splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and len(words) > 1:
            if current is not None:
                raise SimulationFailed(f"subcircuit {words[1]} opens inside {current}")
            current = words[1].lower()
            if current in blocks:
                raise SimulationFailed(f"subcircuit {current} is defined twice")
            blocks[current] = []
        if current is None:
            outside.append(line)
        else:
            blocks[current].append(line)
        if keyword == ".ends":
            if current is None:
                raise SimulationFailed(".ends outside a subcircuit")
            current = None
    if current is not None:
        raise SimulationFailed(f"subcircuit {current} has no .ends")
    return "\n".join(outside + [line for name in sorted(blocks) for line in blocks[name]]) + "\n"


def measure_start(session, vpivot, f_guess, seeds=START_SEEDS, say=print, caps=None):
    """Start-up runs over mismatch seeds: {seed: start_run result}."""
    caps = {} if caps is None else caps
    text, units = gain_units_apart(Path(session.netlist).read_text())
    text = in_name_order(text)
    cells = START_CELLS | set(units)
    tmax = min(max_step(f_guess), caps.get("max_step", MAX_STEP_S))
    runs = {}
    for seed in seeds:
        name = f"start_seed{seed}"
        netlist = session.folder / f"{name}.spice"
        netlist.write_text(with_mismatch(text, seed, START_SIGMA_MV, only=cells))
        data = f"{name}.dat"
        began = time.monotonic()
        run_stepped(session, name, lambda step: start_deck(session, netlist, vpivot, START_STOP_S, step, data),
                    tmax, caps, say, f"start-up seed {seed}")
        tmax = min(tmax, caps.get("max_step", tmax))
        names = [f"v({phase})" for stage in STAGES for phase in stage]
        waves = read_wrdata(session.folder / data, names)
        if waves["time"][-1] < 0.999 * START_STOP_S:
            raise SimulationFailed(f"start-up seed {seed} stopped at {waves['time'][-1] * 1e9:.3f} ns")
        result = start_run(waves, session.vdd, START_STOP_S - START_JUDGE_S)
        runs[seed] = result
        say(f"ring: start-up seed {seed}: {result['mode']}, {result['frequency'] / 1e9:.4f} GHz, "
            f"differential swing {result['diff_swing']:.3f} of vdd, common-mode ripple {result['cm_ripple']:.3f} "
            f"({time.monotonic() - began:.1f} s)")
    return runs
