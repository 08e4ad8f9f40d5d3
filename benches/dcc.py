#!/usr/bin/env python3
"""Duty-cycle corrector bench."""
import argparse
import math
import re
import statistics
import sys
import time as clock
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from wenmere.duty import DutyError, waveform_duty, worst_error  # noqa: E402
from wenmere.measure import WaveformError, read_wrdata  # noqa: E402
from wenmere.spice import Session, SimulationFailed, figures, with_mismatch  # noqa: E402

PERIOD = 250e-12
SIGMA_MV = 30.0
WINDOW = 10
SETTLED_PCT = 0.02

# Ring node rn2 near 4 GHz: low level as a share of vdd, then 20-80 % rise and fall times.
# Taken from the ring with a 50 uA ivco source and vc from a source, at tt band 8 gain 7, ss band 11
# gain 10 and ff band 4 gain 8 (3.88 to 3.98 GHz). Refresh them when the ring's core or bands change.
# ss_cold and ff_hot are at the band the search keeps for N = 16 and a code the trim can end on
# there (ring bench at each corner): tools/ring_node.py --corner ss_cold --band 15 --gain 3 --vc 0.30
# (3.949 GHz, build/ring_node/ss_cold-b15g3-low) and --corner ff_hot --band 1 --gain 9 --vc vpivot
# (3.912 GHz, build/ring_node/ff_hot-b1g9), schematic of commit eab9221. The same tool gives
# (0.406, 33.6e-12, 25.4e-12) at tt band 8 gain 7 and 4.009 GHz.
RING_NODE = {
    "tt": (0.407, 33.9e-12, 25.5e-12),
    "ss": (0.389, 36.0e-12, 30.6e-12),
    "ff": (0.433, 38.8e-12, 24.2e-12),
    "ss_cold": (0.393, 32.8e-12, 25.0e-12),
    "ff_hot": (0.449, 44.1e-12, 31.9e-12),
}

# Input duty of p2 and whether n2 is its complement or an equal-duty copy half a period later
CASES = {
    "c40": (0.40, False),
    "c50": (0.50, False),
    "c60": (0.60, False),
    "e40": (0.40, True),
    "e60": (0.60, True),
}

SIGNALS = ("p2", "n2", "clk_out", "clk_outb")

# Corrector nodes that hold the loop's state beyond a few cycles
SLOW_NODES = ("xdut.vctl", "xdut.xdcc.m", "xdut.xdcc.mz", "xdut.xdcc.fa", "xdut.xdcc.fb", "xdut.xdcc.sa",
              "xdut.xdcc.sb")


def say(text):
    print(f"dcc: {text}", flush=True)


def figure(name, value, digits=4):
    if isinstance(value, float):
        print(f"{name} = {value:.{digits}g}", flush=True)
    else:
        print(f"{name} = {value}", flush=True)


def subcircuit(netlist, name):
    """The text of one subcircuit, from its .subckt line to its .ends line."""
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*$", netlist)
    if not match:
        raise SimulationFailed(f"no subcircuit {name} in the netlist")
    return match.group(0) + "\n"


def ring_output_stage(netlist):
    """The ring's p2 and n2 output inverters, sized as in the ring, as one subcircuit."""
    ring = subcircuit(netlist, "ring")
    sizes = {}
    for device in ("Nbufnp2", "Nbufpp2"):
        match = re.search(rf"(?im)^{device}\s+(?:\S+\s+){{4}}(nmos_lvt|pmos_lvt)\s+([^$;\n]*)", ring)
        if not match:
            raise SimulationFailed(f"no {device} in the ring subcircuit")
        sizes[device] = match.group(2).strip()
    return "\n".join([
        ".subckt ring_outputs vdd vss rn2 rp2 p2 n2",
        f"Nbufnp2 p2 rn2 vss vss nmos_lvt {sizes['Nbufnp2']} $ as the ring's Nbufnp2",
        f"Nbufpp2 p2 rn2 vdd vdd pmos_lvt {sizes['Nbufpp2']} $ as the ring's Nbufpp2",
        f"Nbufnn2 n2 rp2 vss vss nmos_lvt {sizes['Nbufnp2']} $ as the ring's Nbufnn2",
        f"Nbufpn2 n2 rp2 vdd vdd pmos_lvt {sizes['Nbufpp2']} $ as the ring's Nbufpn2",
        ".ends ring_outputs",
        "",
    ])


def seeded_netlist(netlist, seed):
    """Buffer, corrector and ring output stage, with threshold offsets drawn for seed (none for None)."""
    parts = [subcircuit(netlist, "outbuf"), subcircuit(netlist, "outbuf_dcc"), ring_output_stage(netlist)]
    if seed is None:
        return "".join(parts)
    return "".join(with_mismatch(text, 10 * seed + index, SIGMA_MV) for index, text in enumerate(parts))


def state_nodes(netlist):
    """Every node of the buffer and corrector as the bench names them, for a checkpoint by .ic.

    n2 and the dummy inverter's output are left out, since the equal-duty cases drive n2 differently.
    """
    nodes = {"p2", "clk_out", "clk_outb"}
    for name, prefix in (("outbuf", "xdut."), ("outbuf_dcc", "xdut.xdcc.")):
        lines = subcircuit(netlist, name).splitlines()
        ports = lines[0].split()[2:]
        for line in lines[1:]:
            words = re.split(r"\s[$;]", line, maxsplit=1)[0].split()
            if not words or words[0][0].lower() not in "nrcx":
                continue
            count = {"n": 4, "r": 2, "c": 2}.get(words[0][0].lower(), len(words) - 2)
            nodes.update(prefix + node.lower() for node in words[1:1 + count] if node.lower() not in ports)
    nodes.discard("xdut.a0d")
    if "xdut.vctl" not in nodes or "xdut.xdcc.m" not in nodes:
        raise SimulationFailed("buffer netlist has no vctl or corrector node m")
    return sorted(nodes)


def ring_node(low, vdd, falls_at, low_time, rise, fall):
    """A ring node source, low at mid-swing from falls_at for low_time in every period."""
    width = low_time - (rise + fall) / 2
    if width <= 0 or low_time + (rise + fall) / 2 >= PERIOD:
        raise SimulationFailed(f"ring node low for {low_time * 1e12:.1f} ps does not fit its edges in a period")
    start = (falls_at - fall / 2) % PERIOD
    return (f"pulse({vdd:.6g} {low:.6g} {start * 1e12:.4f}p {fall * 1e12:.4f}p {rise * 1e12:.4f}p "
            f"{width * 1e12:.4f}p {PERIOD * 1e12:g}p)")


def sources(vdd, corner, duty, equal, shift):
    """Sources of rn2 and rp2 for a p2 duty, with n2 its complement or an equal-duty copy half a period later.

    The ring's output inverters add shift to the duty of the node they invert, so each source is low for
    its output's duty less shift. The rn2 low time is centred in the period, so a segment that ends on a
    whole period ends with rn2 high, as it starts.
    """
    low_share, rise2080, fall2080 = RING_NODE[corner]
    low, rise, fall = low_share * vdd, rise2080 / 0.6, fall2080 / 0.6
    p_low = (duty - shift) * PERIOD
    p_falls = (PERIOD - p_low) / 2
    rn2 = ring_node(low, vdd, p_falls, p_low, rise, fall)
    if equal:
        rp2 = ring_node(low, vdd, p_falls + PERIOD / 2, p_low, rise, fall)
    else:
        rp2 = ring_node(low, vdd, p_falls + duty * PERIOD, (1 - duty - shift) * PERIOD, rise, fall)
    return rn2, rp2


def transient_deck(session, title, netlist_file, rn2, rp2, stop, save_from, max_step, nodes, preset=None):
    """Ring output stage into the buffer, loaded as clk_out and clk_outb are in the top level."""
    lines = [f"* {title}"] + session.includes(netlist_file) + [
        "",
        "* Supplies",
        "vdrv vdrv 0 {vdd}",
        "vsup vsup 0 {vdd}",
    ]

    # Hold the corrector for the first nanosecond, unless the run continues from a saved state
    if preset is None:
        lines.append("ven dccen 0 pulse(0 {vdd} 1n 20p 20p 1 2)")
    else:
        lines.append("ven dccen 0 {vdd}")
    lines += [
        "",
        "* Ring nodes and the ring's output inverters",
        f"vrn2 rn2 0 {rn2}",
        f"vrp2 rp2 0 {rp2}",
        "xdrive vdrv 0 rn2 rp2 p2 n2 ring_outputs",
        "cw_p2 p2 0 {1f*cscale*wscale}",
        "cw_n2 n2 0 {1f*cscale*wscale}",
        "",
        "* Buffer and its loads",
        "xdut vsup 0 p2 n2 dccen clk_out clk_outb outbuf",
        "cw_clk_out clk_out 0 {10f*cscale*wscale}",
        "cw_clk_outb clk_outb 0 {10f*cscale*wscale}",
        "csw_clk_out clk_out 0 {20f*cscale}",
        "csw_clk_outb clk_outb 0 {20f*cscale}",
    ]
    if preset:
        lines += ["", "* State at the end of the last segment"]
        lines += [f".ic v({node})={value:.6f}" for node, value in preset.items()]
    saved = " ".join(f"v({node})" for node in dict.fromkeys(SIGNALS + tuple(nodes)))
    lines += [
        "",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        f"tran 0.5p {stop * 1e9:.4f}n {save_from * 1e9:.4f}n {max_step * 1e12:g}p",
        "meas tran isup avg i(vsup)",
        "let power_mw = -isup*v(vsup)[0]*1e3",
        "echo \"power_mw = $&power_mw\"",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata wave.dat {saved}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def measure(session, waves, stop, name):
    """Duty of every input and output over the last window, and the change still to come at the outputs.

    The outputs are read over three windows, and their two steps, taken as an exponential decay, give
    the change still to come. A ringing or noise-level output counts its last step instead.
    """
    half = session.vdd / 2
    time = waves["time"]
    bounds = [stop - index * WINDOW * PERIOD for index in range(4)]
    duty, remaining = {}, 0.0
    try:
        for signal in SIGNALS:
            duty[signal] = waveform_duty(time, waves[signal], half, start=bounds[1], stop=bounds[0])
            if not signal.startswith("clk"):
                continue
            older, middle = (waveform_duty(time, waves[signal], half, start=bounds[index + 1], stop=bounds[index])
                             for index in (2, 1))
            first, second = middle - older, duty[signal] - middle
            if abs(second) <= 1e-3 or first == 0 or second / first <= 0:
                remaining = max(remaining, abs(second))
            elif second / first >= 1:
                remaining = math.inf
            else:
                ratio = second / first
                remaining = max(remaining, abs(second) * ratio / (1 - ratio))
    except DutyError as error:
        raise SimulationFailed(f"{name}: {error}") from None
    return duty, remaining


def settle(session, name, title, netlist_file, rn2, rp2, preset, segment, segments, max_step, nodes):
    """Run segments, each continuing from the state at the end of the last, until the outputs settle.

    A segment is a whole number of periods, so the sources restart at the phase where the last one ended.
    """
    segment = round(segment / PERIOD) * PERIOD
    save_from = segment - 3.5 * WINDOW * PERIOD
    if save_from < 0:
        raise SimulationFailed(f"{name}: a segment must hold more than {3.5 * WINDOW} periods")
    for count in range(1, segments + 1):
        deck = transient_deck(session, title, netlist_file, rn2, rp2, segment, save_from, max_step, nodes, preset)
        log = session.run(f"{name}_{count}", deck)
        try:
            waves = read_wrdata(session.folder / "wave.dat", SIGNALS + tuple(nodes))
        except WaveformError as error:
            raise SimulationFailed(f"{name}: {error}") from None
        if abs(waves["time"][-1] - segment) > 1e-15 or waves["time"][0] > save_from + PERIOD:
            raise SimulationFailed(f"{name}: waveform covers {waves['time'][0]:.4g} to {waves['time'][-1]:.4g} s")
        duty, remaining = measure(session, waves, segment, name)
        preset = {node: float(waves[node][-1]) for node in nodes}
        if remaining <= SETTLED_PCT:
            return duty, preset, figures(log).get("power_mw"), count * segment
        say(f"{name}: segment {count}, outputs still {remaining:.3f} % from settled, "
            f"clk_out {duty['clk_out']:.3f} %, vctl {preset['xdut.vctl']:.4f} V")
    raise SimulationFailed(f"{name}: not settled within {segments} segments of {segment * 1e9:g} ns")


def sense_offsets(session, netlist, seeds, loop_gain=0.1):
    """Input offset of the corrector's integrator for each seed, from one operating point.

    Each copy closes a DC loop from vctl back to out and outb, so the integrator settles where its
    input offset is cancelled, and out - outb reads that offset.
    """
    vdd = session.vdd
    reference = vdd * 4 / 7
    lines = ["* Corrector input offset over mismatch seeds"] + session.includes(None)[:1] + [
        "vsup vsup 0 {vdd}",
        "ven dccen 0 {vdd}",
        "vcm cm 0 {vdd/2}",
        f"vref ref 0 {reference:.6f}",
    ]
    corrector = subcircuit(netlist, "outbuf_dcc")
    control = []
    for seed in [0] + list(seeds):
        name = f"outbuf_dcc_{seed}"
        text = re.sub(r"(?im)^(\.subckt|\.ends)\s+outbuf_dcc\b", rf"\1 {name}", corrector)
        lines.append(text if seed == 0 else with_mismatch(text, 10 * seed + 1, SIGMA_MV))
        lines += [
            f"xdcc{seed} vsup 0 out{seed} outb{seed} dccen vctl{seed} {name}",
            f"eout{seed} out{seed} cm vctl{seed} ref {-loop_gain / 2}",
            f"eoutb{seed} outb{seed} cm vctl{seed} ref {loop_gain / 2}",
        ]
        control += [f"let offset = (v(out{seed}) - v(outb{seed}))*1e3",
                    f"let control = v(vctl{seed})",
                    f"echo \"offset_mv_{seed} = $&offset\"",
                    f"echo \"vctl_{seed} = $&control\""]
    lines += [".control", "set num_threads=1", "op"] + control + [".endc", ".end", ""]
    found = figures(session.run("offset", "\n".join(lines)))
    offsets = {}
    for seed in [0] + list(seeds):
        control = found.get(f"vctl_{seed}")
        if control is None or f"offset_mv_{seed}" not in found:
            raise SimulationFailed(f"offset run printed nothing for seed {seed}")
        if not 0.1 * vdd < control < 0.9 * vdd:
            raise SimulationFailed(f"offset loop of seed {seed} railed, vctl = {control:.3f} V")
        offsets[seed] = found[f"offset_mv_{seed}"]
    return offsets


def main():
    parser = argparse.ArgumentParser(description="Output duty over mismatch seeds at one corner.")
    parser.add_argument("--corner", default="tt", help="corner when SIGNOFF_HEADER is not set")
    parser.add_argument("--folder", help="run folder when SIGNOFF_DIR is not set")
    parser.add_argument("--seeds", type=int, default=3, help="transient mismatch seeds")
    parser.add_argument("--offset-seeds", type=int, default=200, help="seeds of the corrector offset run")
    parser.add_argument("--cases", default=",".join(CASES), help="comma-separated cases")
    parser.add_argument("--nominal-segment", type=float, default=10.0, help="nominal segment length in ns")
    parser.add_argument("--seed-segment", type=float, default=10.0, help="seed segment length in ns")
    parser.add_argument("--segments", type=int, default=24, help="most segments a run may take to settle")
    parser.add_argument("--max-step", type=float, default=2.0, help="largest time step in ps")
    args = parser.parse_args()

    started = clock.time()
    folder = args.folder or ROOT / "build" / "run" / f"dcc-{args.corner}"
    session = Session(args.corner, folder, say=say)
    corner = session.corner
    if corner not in RING_NODE:
        raise SimulationFailed(f"no ring node data for corner {corner!r}; known: {', '.join(RING_NODE)}")
    cases = [case.strip() for case in args.cases.split(",")]
    unknown = [case for case in cases if case not in CASES]
    if unknown or not cases:
        raise SimulationFailed(f"unknown cases {unknown}; known: {', '.join(CASES)}")
    if args.seeds < 1 or args.offset_seeds < 2:
        raise SimulationFailed("need at least one transient seed and two offset seeds")
    netlist = session.netlist.read_text()
    seeds = list(range(1, args.seeds + 1))
    offset_seeds = list(range(1, args.offset_seeds + 1))
    max_step = args.max_step * 1e-12
    say(f"corner {corner}, vdd {session.vdd} V, folder {session.folder}")
    say(f"mismatch: delvtrand sigma {SIGMA_MV:g} mV/sqrt(nfin) on every device of outbuf, outbuf_dcc "
        f"and the ring output stage; transient seeds {seeds[0]} to {seeds[-1]}, offset seeds 1 to {offset_seeds[-1]}; "
        f"seed s draws from generators 10s, 10s+1 and 10s+2 for the three subcircuits")

    # Write the nominal netlist
    nominal_file = session.folder / "nominal.spice"
    nominal_file.write_text(seeded_netlist(netlist, None))
    nodes = state_nodes(netlist)

    # Calibrate the source duty so that p2 has the case's duty
    rn2, rp2 = sources(session.vdd, corner, 0.5, False, 0.0)
    stop = 12 * PERIOD
    session.run("calibrate", transient_deck(session, "Input duty calibration", nominal_file, rn2, rp2, stop, 0.0,
                                            max_step, ()))
    waves = read_wrdata(session.folder / "wave.dat", ("p2",))
    try:
        shift = waveform_duty(waves["time"], waves["p2"], session.vdd / 2, start=3 * PERIOD, stop=stop) / 100 - 0.5
    except DutyError as error:
        raise SimulationFailed(f"calibration: {error}") from None
    say(f"p2 duty is {100 * shift:+.3f} % from the rn2 low share; the sources are set against it")

    # Offset of the corrector input over many seeds
    offsets = sense_offsets(session, netlist, offset_seeds)
    spread = [offsets[seed] for seed in offset_seeds]
    mean, sigma = statistics.fmean(spread), statistics.stdev(spread)
    offset_pct = 100 * (abs(mean) + 4 * sigma) / (2e3 * session.vdd)
    say(f"corrector offset: nominal {offsets[0]:.3f} mV, mean {mean:.3f} mV, sigma {sigma:.3f} mV over "
        f"{len(spread)} seeds")

    # Settle each input duty on nominal devices from the hold state
    presets, rows = {}, []
    for share in sorted({CASES[case][0] for case in cases}):
        name = f"nominal_{round(100 * share)}"
        rn2, rp2 = sources(session.vdd, corner, share, False, shift)
        duty, presets[share], power, length = settle(
            session, name, f"Nominal devices, p2 duty {share:.2f}", nominal_file, rn2, rp2, None,
            args.nominal_segment * 1e-9, args.segments, max_step, nodes)
        rows.append(("nominal", f"c{round(100 * share)}", duty, presets[share]["xdut.vctl"], power, length * 1e9))
        say(f"{name}: p2 {duty['p2']:.3f} %, clk_out {duty['clk_out']:.3f} %, clk_outb {duty['clk_outb']:.3f} %, "
            f"vctl {presets[share]['xdut.vctl']:.4f} V after {length * 1e9:g} ns")

    # Run every case on every seed
    # A seed's offsets move the settled vctl by up to 0.1 V, which takes the corrector up to 90 ns at ss.
    # The anchor case (c50 when it is run) starts from the nominal state. A complementary case then starts
    # from the anchor's settled state, moved on the slow nodes by the nominal difference, and an
    # equal-duty case from the settled complementary case of the same duty.
    anchor = "c50" if "c50" in cases else cases[0]
    order = [anchor] + sorted((case for case in cases if case != anchor), key=lambda case: CASES[case][1])
    for seed in seeds:
        seed_file = session.folder / f"seed{seed}.spice"
        seed_file.write_text(seeded_netlist(netlist, seed))
        states = {}
        for case in order:
            share, equal = CASES[case]
            twin = next((done for done in states if CASES[done] == (share, False)), None)
            if not states:
                start = presets[share]
            elif equal and twin:
                start = states[twin]
            else:
                base = presets[CASES[anchor][0]]
                start = dict(states[anchor])
                start.update({node: states[anchor][node] + presets[share][node] - base[node] for node in SLOW_NODES})
            rn2, rp2 = sources(session.vdd, corner, share, equal, shift)
            duty, state, power, length = settle(
                session, f"seed{seed}_{case}", f"Seed {seed}, case {case}", seed_file, rn2, rp2, start,
                args.seed_segment * 1e-9, args.segments, max_step, nodes)
            states[case] = state
            rows.append((seed, case, duty, state["xdut.vctl"], power, length * 1e9))
            say(f"seed {seed} {case}: p2 {duty['p2']:.3f} %, n2 {duty['n2']:.3f} %, clk_out {duty['clk_out']:.3f} %, "
                f"clk_outb {duty['clk_outb']:.3f} %, vctl {state['xdut.vctl']:.4f} V after {length * 1e9:g} ns")

    # Report every run
    print(f"{'seed':>7} {'case':>4} {'p2 %':>7} {'n2 %':>7} {'out %':>7} {'outb %':>7} {'vctl V':>7} {'mW':>6} "
          f"{'ns':>4}", flush=True)
    for seed, case, duty, control, power, length in rows:
        print(f"{seed!s:>7} {case:>4} {duty['p2']:7.3f} {duty['n2']:7.3f} {duty['clk_out']:7.3f} "
              f"{duty['clk_outb']:7.3f} {control:7.4f} {power if power is not None else math.nan:6.3f} {length:4g}",
              flush=True)

    # Worst error of each case, then over everything
    every = {}
    for case in cases:
        duties = {f"{row[0]}:{case}:{signal}": row[2][signal] for row in rows if row[1] == case
                  for signal in ("clk_out", "clk_outb")}
        every.update(duties)
        figure(f"duty_error_{case}_pct", worst_error(duties)[1])
    where, error = worst_error(every)
    figure("seeds", len(seeds))
    figure("offset_seeds", len(offset_seeds))
    figure("sigma_mv_sqrt_fin", SIGMA_MV)
    figure("sense_offset_nominal_mv", offsets[0])
    figure("sense_offset_mean_mv", mean)
    figure("sense_offset_sigma_mv", sigma)
    figure("sense_offset_4sigma_pct", offset_pct)
    figure("simulated_ns", sum(row[5] for row in rows))
    say(f"worst duty error at seed, case and output {where}; {session.runs} ngspice runs in "
        f"{clock.time() - started:.0f} s")
    figure("duty_error_pct", error)


if __name__ == "__main__":
    try:
        main()
    except (SimulationFailed, DutyError, WaveformError) as error:
        print(f"dcc: FAILED: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
