#!/usr/bin/env python3
"""Eight-phase interpolator bench."""
import argparse
import json
import math
import re
import statistics
import sys
import time as clock
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from wenmere import ring  # noqa: E402
from wenmere.measure import WaveformError, average_power, crossings, read_wrdata  # noqa: E402
from wenmere.spice import Session, SimulationFailed, with_mismatch  # noqa: E402

CASES = (("f3", 12), ("f4", 16), ("f5", 20))
FREF = 250e6
CODES = ROOT / "benches" / "phase8_codes.json"
OUTPUTS = tuple(f"ph{index}" for index in range(8))
# Ring phases at 0, 60, ... 300 degrees
RING_PHASES = ("p1", "n2", "p3", "n1", "p2", "n3")

# Run plan
CYCLES = 8
MEASURE_FROM_S = 9e-9
STEP_S = 1e-12
HOLD_S = 1e-9

# Lock search
FREQ_TOLERANCE = 0.005
SEARCH_RUNS = 5
VC_STEP_MAX = 0.15

# Mismatch at tt
SIGMA_MV = 30.0
SEEDS = tuple(range(1, 9))
SEED_CASES = ("f3", "f5")
SEED_CORNER = "tt"
SEED_BAND_STEPS = 2
BANDS = 16


def say(text):
    print(f"phase8: {text}", flush=True)


def figure(name, value):
    print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}", flush=True)


# Measurements

def first_edges(edges, start, count):
    """The first count edges at or after start, raising when there are fewer."""
    edges = np.asarray(edges, dtype=float)
    found = edges[edges >= start][:count]
    if len(found) < count:
        raise WaveformError(f"{len(found)} edges after {start * 1e9:.4f} ns, need {count}")
    return found


def edge_means(rises, start, period, cycles=CYCLES):
    """Mean rising-edge time of each signal over cycles periods from start, with each cycle folded back."""
    if not period > 0 or not math.isfinite(period):
        raise WaveformError(f"period {period!r} is not a positive number")
    means = []
    for edges in rises:
        found = first_edges(edges, start, cycles)
        means.append(float(np.mean(found - np.arange(cycles) * period)))
    return means


def spacing_errors(means, period):
    """Step between successive signals, the last closing on the first one period on, less period/count."""
    means = np.asarray(means, dtype=float)
    if means.ndim != 1 or len(means) < 2 or not np.all(np.isfinite(means)):
        raise WaveformError("spacing_errors: needs two or more finite edge times")
    steps = np.diff(np.append(means, means[0] + period))
    if np.any(steps <= 0):
        raise WaveformError("spacing_errors: the signals are not in order of their edges")
    return list(steps - period / len(means))


def duty_cycles(rises, falls, start, period, cycles=CYCLES):
    """High time of each signal in percent of the period, from each rise to the next fall, over cycles."""
    duties = []
    for up, down in zip(rises, falls, strict=True):
        found = first_edges(up, start, cycles)
        down = np.asarray(down, dtype=float)
        after = np.searchsorted(down, found, side="right")
        if after[-1] >= len(down):
            raise WaveformError("duty_cycles: no fall after the last rise")
        duties.append(100 * float(np.mean(down[after] - found)) / period)
    return duties


def measure_phases(waves, vdd, start):
    """Period, spacing and duty of the eight outputs, the ring's own spacing and the interpolator's power."""
    time = waves["time"]
    half = vdd / 2
    rises = [crossings(time, waves[f"v({name})"], half, "rise") for name in OUTPUTS]
    falls = [crossings(time, waves[f"v({name})"], half, "fall") for name in OUTPUTS]
    window = first_edges(rises[0], start, CYCLES + 1)
    period = (window[-1] - window[0]) / CYCLES
    first = window[0] - period / 16
    spacing = spacing_errors(edge_means(rises, first, period), period)
    duty = duty_cycles(rises, falls, first, period)

    # Ring phases, measured in the same way
    ring_rises = [crossings(time, waves[f"v({name})"], half, "rise") for name in RING_PHASES]
    ring_first = first_edges(ring_rises[0], window[0], 1)[0] - period / 12
    ring_spacing = spacing_errors(edge_means(ring_rises, ring_first, period), period)

    # Interpolator supply over the window
    power = average_power(time, -waves["i(vp8)"], vdd, window[0], window[-1])
    return {"period": period, "frequency": 1 / period, "spacing": spacing, "duty": duty,
            "ring_spacing": ring_spacing, "power": power,
            "spacing_err": max(abs(value) for value in spacing),
            "duty_err": max(abs(value - 50) for value in duty)}


def seed_spread(errors):
    """Worst spacing error and the largest per-step sigma over seeds, from {seed: signed step errors}.

    The sigma of each step is taken across seeds, and the largest of the steps is kept.
    """
    if len(errors) < 2:
        raise WaveformError(f"seed_spread: needs two or more seeds, has {len(errors)}")
    rows = list(errors.values())
    counts = {len(row) for row in rows}
    if len(counts) != 1 or 0 in counts:
        raise WaveformError(f"seed_spread: seeds carry different step counts {sorted(counts)}")
    table = np.array(rows, dtype=float)
    if not np.all(np.isfinite(table)):
        raise WaveformError("seed_spread: an error is nan or inf")
    worst = float(np.max(np.abs(table)))
    sigma = float(max(statistics.stdev(column) for column in table.T))
    return worst, sigma


# Deck

def load_codes(corner, path=CODES):
    """Band, gain and starting vc at each ratio for one corner, from the committed table."""
    table = json.loads(Path(path).read_text())
    if corner not in table.get("corners", {}):
        raise SimulationFailed(f"no lock codes for corner {corner!r} in {path}; known: {', '.join(table['corners'])}")
    codes = table["corners"][corner]
    for _, ratio in CASES:
        point = codes.get(str(ratio))
        if not point or not {"band", "gain", "vc"} <= set(point):
            raise SimulationFailed(f"{path}: corner {corner} has no band, gain and vc at N = {ratio}")
    return codes, table.get("source", "")


def instances_apart(netlist, name):
    """The netlist with each instance of subcircuit name given a copy of its own, so each draws its own offsets."""
    lines = netlist.splitlines()
    start = next((index for index, line in enumerate(lines) if re.match(rf"(?i)\s*\.subckt\s+{name}\s", line)), None)
    if start is None:
        raise SimulationFailed(f"the netlist has no subcircuit {name}")
    stop = next((index for index in range(start, len(lines)) if re.match(r"(?i)\s*\.ends\b", lines[index])), None)
    if stop is None:
        raise SimulationFailed(f"the subcircuit {name} has no .ends")
    header, body = lines[start].split(), lines[start + 1:stop]
    result, copies, names = [], [], []
    for line in lines:
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1].lower() == name:
            copy = f"{name}_{words[0].lower()}"
            result.append(" ".join(words[:-1] + [copy]))
            names.append(copy)
            copies += [" ".join([header[0], copy] + header[2:])] + body + [f".ends {copy}"]
        else:
            result.append(line)
    if not names:
        raise SimulationFailed(f"the netlist places no instance of {name}")
    return "\n".join(result + copies) + "\n", names


def seeded_netlist(netlist, seed):
    """Cells with threshold offsets on the interpolator's and the ring's devices for one seed."""
    text, cells = ring.gain_units_apart(netlist)
    cells = {"ring", "phase8"} | set(cells)
    for name in ("phase8_buf", "phase8_restore"):
        text, copies = instances_apart(text, name)
        cells |= set(copies)
    return with_mismatch(ring.in_name_order(text), seed, SIGMA_MV, only=cells)


def holds(levels, release, vdd):
    """Switched sources holding the given nodes at their levels until release."""
    lines = [f".model phase8_release sw vt={vdd / 2:g} vh={vdd / 10:g} ron=10 roff=1e12",
             f"vrelease release 0 pwl(0 {{vdd}} {release:.6e} {{vdd}} {release + 20e-12:.6e} 0)"]
    for index, (node, value) in enumerate(sorted(levels.items())):
        lines += [f"vhold{index} hold{index} 0 {value:.6g}", f"shold{index} {node} hold{index} release 0 phase8_release"]
    return lines


def stop_time(ratio):
    """End of a run: the window's cycles, the latest output's fall and 5 % of frequency margin."""
    return MEASURE_FROM_S + (CYCLES + 2.5) * 1.05 / (ratio * FREF)


def deck(session, netlist, ratio, band, gain, vc, data):
    """Ring at its lock codes and vc, on its own reference, with divider, buffer and interpolator loads."""
    text = Path(netlist).read_text()
    lines = [f"Eight phases at N = {ratio}, band {band}, gain {gain}, vc {vc:.4f} V", *session.includes(netlist)]
    if not re.search(r"(?im)^\.subckt\s+divider\s", text):
        lines.append(f".include {ROOT / 'analog' / 'divider.sp'}")
    lines += [""] + ring.bias_lines()
    lines += ["* Interpolator supply apart", "vp8 vp8 0 {vdd}", "",
              "* Control voltage through 1k onto the slave capacitor",
              f"vvc vcsource 0 {vc:.6g}",
              "rvc vcsource vc {1k*rscale}",
              "chold vc 0 {100f*cscale}",
              "cw_vc vc 0 {1f*cscale*wscale}", ""]
    band_pins = " ".join("vdd" if bit else "0" for bit in ring.code_bits(band))
    gain_pins = " ".join("vdd" if bit else "0" for bit in ring.code_bits(gain))
    select = {12: "0 0", 16: "0 vdd", 20: "vdd 0"}[ratio]
    lines += ["* Ring on its own reference",
              f"xring vdd 0 vc vpivot ivco {band_pins} {gain_pins} p1 p2 p3 n1 n2 n3 vdd ref ring", "",
              "* Divider on p1 and n1 at the ratio",
              f"xdivider vdd 0 p1 n1 {select} div div4 st0 st1 st2 divider",
              "cw_div div 0 {2f*cscale*wscale}",
              "cw_div4 div4 0 {2f*cscale*wscale}",
              "cw_st0 st0 0 {0.15f*cscale*wscale}",
              "cw_st1 st1 0 {0.15f*cscale*wscale}",
              "cw_st2 st2 0 {0.15f*cscale*wscale}", "",
              "* Output buffer on p2 and n2, its corrector held",
              "vdccen dccen 0 0",
              "xoutbuf vdd 0 p2 n2 dccen clk_out clk_outb outbuf",
              "cw_clk_out clk_out 0 {10f*cscale*wscale}",
              "cw_clk_outb clk_outb 0 {10f*cscale*wscale}",
              "cl_clk_out clk_out 0 {20f*cscale}",
              "cl_clk_outb clk_outb 0 {20f*cscale}", "",
              "* Interpolator, its output wires and the sub-converters' switch drivers",
              "xdut vp8 0 p1 p2 p3 n1 n2 n3 " + " ".join(OUTPUTS) + " phase8"]
    lines += [f"cw_{name} {name} 0 {{10f*cscale*wscale}}" for name in OUTPUTS]
    lines += [f"cl_{name} {name} 0 {{2f*cscale}}" for name in OUTPUTS]
    lines += [f"cw_{name} {name} 0 {{1f*cscale*wscale}}" for name in RING_PHASES]

    # Start the bias and the ring's reference settled, and hold the reference for the first ns
    # With uic the reference's nodes without a capacitor of their own start from zero, and the
    # switch charge of its first cycles moves dn; held, every run starts from the settled branch.
    lines += ["", "* Bias from its operating point, the ring's reference from its own settling run"]
    lines += ring.bias_start(session) + ring.reference_start(session, say) + ring.start_imbalance()
    lines += holds(ring.reference_levels(session), HOLD_S, session.vdd)
    vectors = [f"v({name})" for name in OUTPUTS + RING_PHASES] + ["i(vp8)"]
    stop = stop_time(ratio)
    lines += ["", ".options method=trap abstol=1e-9 rshunt=1e12",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"save {' '.join(vectors)}",
              f"tran {STEP_S:.3e} {stop:.6e} {MEASURE_FROM_S - 0.5e-9:.6e} {STEP_S:.3e} uic",
              f"wrdata {data} {' '.join(vectors)}",
              ".endc", ".end", ""]
    return "\n".join(lines), vectors, stop


def run_point(session, netlist, name, ratio, band, gain, vc):
    """One run at one vc, measured."""
    data = f"{name}.dat"
    text, vectors, stop = deck(session, netlist, ratio, band, gain, vc, data)
    session.run(name, text)
    waves = read_wrdata(session.folder / data, vectors)
    if waves["time"][-1] < stop * 0.999:
        raise SimulationFailed(f"{name} stopped at {waves['time'][-1] * 1e9:.3f} ns of {stop * 1e9:.3f}")
    return measure_phases(waves, session.vdd, MEASURE_FROM_S)


def next_vc(points, target, slope):
    """Secant step on (vc, frequency) points; from one point, the step of the trim's Kvco/f."""
    vc, frequency = points[-1]
    if len(points) >= 2 and points[-2][1] != frequency:
        before, frequency_before = points[-2]
        step = (target - frequency) * (vc - before) / (frequency - frequency_before)
    else:
        step = (target / frequency - 1) / slope
    return vc + max(-VC_STEP_MAX, min(VC_STEP_MAX, step))


class OutOfRange(SimulationFailed):
    """The search needs a vc outside the supply, so the ring cannot reach the target on this band."""

    def __init__(self, message, vc):
        super().__init__(message)
        self.vc = vc


def band_toward(band, vc, vdd):
    """The adjacent band that the band search would take after a search left the supply at vc."""
    if 0 < vc < vdd:
        raise SimulationFailed(f"band_toward: vc {vc:.4f} V lies inside the supply, so no band step is due")
    stepped = band + 1 if vc >= vdd else band - 1
    if not 0 <= stepped < BANDS:
        raise SimulationFailed(f"band_toward: no band beyond {band} for a search that left the supply at vc {vc:.4f} V")
    return stepped


def lock(session, netlist, name, ratio, band, gain, vc, slope=ring.TRIM_KVCO_PER_F):
    """Runs at vc found by a secant search until the ring is within FREQ_TOLERANCE of N x fref."""
    target = ratio * FREF
    points = []
    for count in range(1, SEARCH_RUNS + 1):
        began = clock.monotonic()
        result = run_point(session, netlist, f"{name}_run{count}", ratio, band, gain, vc)
        error = result["frequency"] / target - 1
        points.append((vc, result["frequency"]))
        say(f"{name} run {count}: vc {vc:.4f} V, {result['frequency'] / 1e9:.4f} GHz ({100 * error:+.3f} %), "
            f"spacing error {1e12 * result['spacing_err']:.3f} ps, duty error {result['duty_err']:.3f} % "
            f"({clock.monotonic() - began:.0f} s)")
        if abs(error) <= FREQ_TOLERANCE:
            result.update(vc=vc, runs=count)
            return result
        vc = next_vc(points, target, slope)
        if not 0 < vc < session.vdd:
            raise OutOfRange(f"{name}: the search left the supply range at vc {vc:.4f} V", vc)
    raise SimulationFailed(f"{name}: not within {100 * FREQ_TOLERANCE:g} % of {target / 1e9:g} GHz after "
                           f"{SEARCH_RUNS} runs; last {points[-1][1] / 1e9:.4f} GHz at {points[-1][0]:.4f} V")


def report_case(case, result):
    say(f"{case}: spacing errors in ps " + " ".join(f"{1e12 * value:+.3f}" for value in result["spacing"]))
    say(f"{case}: duty cycles in % " + " ".join(f"{value:.3f}" for value in result["duty"]))
    say(f"{case}: ring spacing errors in ps " + " ".join(f"{1e12 * value:+.3f}" for value in result["ring_spacing"]))
    figure(f"freq_ghz_{case}", result["frequency"] / 1e9)
    figure(f"vc_{case}", result["vc"])
    figure(f"spacing_err_ps_{case}", 1e12 * result["spacing_err"])
    figure(f"duty_err_pct_{case}", result["duty_err"])
    figure(f"power_uw_{case}", 1e6 * result["power"])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", help="corner for a hand run (signoff sets its own)")
    parser.add_argument("--folder", help="run folder for a hand run")
    parser.add_argument("--cases", default=",".join(case for case, _ in CASES), help="comma-separated cases")
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="mismatch seeds at tt, 0 for none")
    parser.add_argument("--seeds-only", action="store_true",
                        help="the mismatch seeds alone, each searched from the lock codes, without the nominal runs")
    args = parser.parse_args()
    began = clock.monotonic()
    try:
        session = Session(args.corner, folder=args.folder or ROOT / "build" / f"phase8-{args.corner}", say=say)
        corner = session.corner
        codes, source = load_codes(corner)
        say(f"corner {corner}, vdd {session.vdd} V, run folder {session.folder}")
        say(f"lock codes: {source}")
        netlist = session.netlist

        # Lock each ratio and measure the phases
        cases = [(case, ratio) for case, ratio in CASES if case in args.cases.split(",")]
        if not cases:
            raise SimulationFailed(f"no known case in {args.cases!r}")
        seeds = SEEDS[:args.seeds]
        if args.seeds_only and not seeds:
            raise SimulationFailed("--seeds-only needs one or more seeds")
        nominal = {}
        for case, ratio in cases:
            point = codes[str(ratio)]
            if args.seeds_only:
                # The seeds' searches start from the codes, where the nominal search starts
                nominal[case] = {"band": point["band"], "gain": point["gain"], "vc": point["vc"], "ratio": ratio}
                continue
            note = "" if point.get("locked", True) else ", where the logic stopped without lock"
            say(f"{case}: N = {ratio}, band {point['band']}, gain {point['gain']}{note}, search from vc {point['vc']:.4f} V")
            nominal[case] = lock(session, netlist, case, ratio, point["band"], point["gain"], point["vc"])
            nominal[case].update(band=point["band"], gain=point["gain"], ratio=ratio)
        if not args.seeds_only:
            for case, _ in cases:
                report_case(case, nominal[case])

        # Spacing over mismatch seeds at tt
        if args.seeds_only and corner != SEED_CORNER:
            raise SimulationFailed(f"the mismatch seeds run at {SEED_CORNER} only, not at {corner}")
        if not seeds:
            say("no mismatch seeds in this run")
        elif corner != SEED_CORNER:
            say(f"mismatch seeds skipped at {corner}; they run at {SEED_CORNER} only")
        else:
            say(f"mismatch: delvtrand sigma {SIGMA_MV:g} mV/sqrt(nfin) on every device of the interpolator "
                f"(each buffer its own draw) and of the ring core and gain units, seeds "
                f"{', '.join(str(seed) for seed in seeds)}, at {', '.join(case for case in SEED_CASES if case in nominal)}; the ring's reference and "
                f"the bias are left nominal, since their offsets only move the ring's current, which vc takes out")
            text = Path(netlist).read_text()
            for case in (case for case in SEED_CASES if case in nominal):
                base = nominal[case]
                errors = {}
                for seed in seeds:
                    seeded = session.folder / f"seed{seed}.spice"
                    seeded.write_text(seeded_netlist(text, seed))

                    # Step the band as the logic's search would when the seed's ring misses on the nominal one
                    band = base["band"]
                    for step in range(SEED_BAND_STEPS + 1):
                        name = f"{case}_seed{seed}" + (f"_band{band}" if step else "")
                        try:
                            result = lock(session, seeded, name, base["ratio"], band, base["gain"], base["vc"])
                            break
                        except OutOfRange as error:
                            if step == SEED_BAND_STEPS:
                                raise
                            band = band_toward(band, error.vc, session.vdd)
                            say(f"{case} seed {seed}: {error}; searching again on band {band}")
                    errors[seed] = result["spacing"]
                    say(f"{case} seed {seed}: band {band}, vc {result['vc']:.4f} V, {result['frequency'] / 1e9:.4f} GHz, spacing errors "
                        "in ps " + " ".join(f"{1e12 * value:+.3f}" for value in result["spacing"])
                        + f", duty error {result['duty_err']:.3f} %")
                worst, sigma = seed_spread(errors)
                figure(f"spacing_mismatch_worst_ps_{case}", 1e12 * worst)
                figure(f"spacing_mismatch_sigma_ps_{case}", 1e12 * sigma)
            figure("mismatch_seeds", len(seeds))
            figure("sigma_mv_sqrt_fin", SIGMA_MV)
        figure("wall_s", clock.monotonic() - began)
    except (SimulationFailed, WaveformError, ring.TableError) as error:
        print(f"phase8: FAILED: {error}", file=sys.stderr, flush=True)
        say(f"failed: {error}")
        return 1
    say(f"done in {clock.monotonic() - began:.0f} s, {session.runs} ngspice runs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
