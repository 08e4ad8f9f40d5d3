#!/usr/bin/env python3
"""Ring reference step bench."""
import argparse
import re
import sys
import time as clock
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from wenmere.measure import WaveformError, crossings, read_wrdata  # noqa: E402
from wenmere.spice import Session, SimulationFailed  # noqa: E402

TREF = 4e-9
STEP_S = 100e-12
EN_S = 5e-9
# The loop bench judges its last 10 periods, which end 160 ns after its step
JUDGED_AFTER_S = 160e-9
START_CHECK_S = 1e-6
STEP_LIMIT_S = 5e-12
BIAS_CSC_F = 48.4e-15
RING_CSC_F = 2.0e-12
CURRENT = "@n.xring.xreference.npmir[ids]"
VECTORS = ["v(refs)", "v(xring.xreference.x)", "v(xring.xreference.vgate)", "v(xring.xreference.ampo)", CURRENT]


def say(text):
    print(f"ring_reference: {text}", flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def reference_source(edges, vdd):
    """A reference source rising at the given times (10 ps either side), high for half a period."""
    points = [(0.0, 0.0)]
    for index, edge in enumerate(edges):
        following = edges[index + 1] if index + 1 < len(edges) else edge + TREF
        width = min(TREF / 2, (following - edge) / 2)
        points += [(edge - 10e-12, 0.0), (edge + 10e-12, vdd), (edge + width - 10e-12, vdd),
                   (edge + width + 10e-12, 0.0)]
    words = [f"{when:.6e} {level:g}" for when, level in points]
    lines = ["vref refs 0 pwl("]
    for start in range(0, len(words), 6):
        lines.append("+ " + " ".join(words[start:start + 6]))
    lines[-1] += ")"
    return lines


def deck(session, edges, stop):
    lines = ["Ring reference step", *session.includes(), ""]

    # Reference buffer as in the loop bench
    lines += [
        ".subckt bench_inverter a y vdd vss size=2",
        "Nn y a vss vss nmos_lvt l=20n nfin={size}",
        "Np y a vdd vdd pmos_lvt l=20n nfin={size}",
        ".ends bench_inverter",
        "vsupply vdd 0 {vdd}",
        *reference_source(edges, session.vdd),
        "xrefsmall refs refm vdd 0 bench_inverter size=2",
        "cw_refm refm 0 {0.15f*cscale*wscale}",
        "xreflarge refm ref vdd 0 bench_inverter size=6",
        "cw_ref ref 0 {1f*cscale*wscale}",
        "",
    ]

    # Ring reference with the ring's ivco diode, tail bias and reference branch
    lines += [
        ".subckt bench_ring vdd vss ivco en ref",
        "Nivco ivco ivco vdd vdd pmos_lvt l=40n nfin=14",
        "xreference vdd vss en ref dn bn ring_reference",
        "Ndn dn dn vss vss nmos_lvt l=40n nfin=192",
        "Nbnf bn ivco vdd vdd pmos_lvt l=40n nfin=2",
        "Nbn bn bn vss vss nmos_lvt l=40n nfin=28",
        "Cdn dn vss {600f*cscale}",
        "Cw_dn dn vss {0.15f*cscale*wscale}",
        "Cw_bn bn vss {0.15f*cscale*wscale}",
        ".ends bench_ring",
        "",
        "ven en 0 pwl(0 0 5n 0 5.02n {vdd})",
        "xbias vdd 0 en ref ipd ivco vlo vpivot vhi bias",
        "xpd vdd 0 0 0 0 ipd vsidle hit pd",
        "vvsidle vsidle 0 {vdd-0.05}",
        "xring vdd 0 ivco en ref bench_ring",
        "cw_ipd ipd 0 {1f*cscale*wscale}",
        "cw_ivco ivco 0 {1f*cscale*wscale}",
        "",
        ".options method=trap",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save all {CURRENT}",
        f"tran {STEP_LIMIT_S:.0e} {stop:.6e} 0 {STEP_LIMIT_S:.0e}",
        f"wrdata step.dat {' '.join(VECTORS)}",
        "rusage all",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def linear_deck(session):
    """The reference with its switched capacitor as a resistor, kicked by the long period's charge."""
    lines = ["Ring reference, linear", *session.includes(), "",
             "vsupply vdd 0 {vdd}",
             "xbias vdd 0 vdd 0 ipd ivco vlo vpivot vhi bias",
             f"rsc vdd xbias.x {{1/({BIAS_CSC_F:.3e}*cscale*{1 / TREF:.6e})}}",
             "cw_ipd ipd 0 {1f*cscale*wscale}",
             "cw_ivco ivco 0 {1f*cscale*wscale}",
             "Nivco ivco ivco vdd vdd pmos_lvt l=40n nfin=14",
             "xreference vdd 0 vdd 0 dn bn ring_reference",
             "Ndn dn dn 0 0 nmos_lvt l=40n nfin=192",
             "Nbnf bn ivco vdd vdd pmos_lvt l=40n nfin=2",
             "Nbn bn bn 0 0 nmos_lvt l=40n nfin=28",
             "Cdn dn 0 {600f*cscale}",
             f"rscring xreference.x 0 {{1/({RING_CSC_F:.3e}*cscale*{1 / TREF:.6e})}}",
             # One long period leaves about Iref x 100 ps more on x
             "ikick 0 xreference.x pulse(0 250u 100n 1p 1p 100p 1) ac 1",
             "",
             ".control",
             "set wr_singlescale",
             "set wr_vecnames",
             "save all @n.xreference.npmir[ids]",
             "op",
             "print v(xreference.x) v(xreference.vgate) v(xreference.mid) v(xreference.ampo) @n.xreference.npmir[ids]",
             "noise v(xreference.vgate) ikick dec 20 10k 10meg",
             "print onoise_total",
             "setplot noise1",
             "wrdata spectrum.dat onoise_spectrum",
             "tran 0.2n 2.1u 0 0.2n",
             "wrdata linear.dat @n.xreference.npmir[ids]",
             ".endc",
             ".end", ""]
    return "\n".join(lines)


def linear(session):
    log = session.run("linear", linear_deck(session))
    noise = re.search(r"onoise_total\s*=\s*(\S+)", log)
    branch = re.search(r"@n.xreference.npmir\[ids\]\s*=\s*(\S+)", log)
    waves = read_wrdata(session.folder / "linear.dat", ["@n.xreference.npmir[ids]"])
    time = waves["time"]
    current = np.abs(waves["@n.xreference.npmir[ids]"])
    level = np.interp(99e-9, time, current)
    deviation = current / level - 1
    after = time - 100.1e-9
    largest = np.argmax(np.abs(np.where(after > 0, deviation, 0)))
    spectrum = read_wrdata(session.folder / "spectrum.dat", ["onoise_spectrum"])
    spots = {f"linear_noise_{label}_nv": float(np.interp(np.log(frequency), np.log(spectrum["time"]),
                                                         spectrum["onoise_spectrum"])) * 1e9
             for label, frequency in (("10k", 1e4), ("100k", 1e5), ("1meg", 1e6), ("10meg", 1e7))}
    return {**spots, "linear_branch_ua": level * 1e6, "linear_noise_uv": float(noise[1]) * 1e6 if noise else float("nan"),
            "linear_largest_ppm": deviation[largest] * 1e6, "linear_largest_at_ns": after[largest] * 1e9,
            "linear_at_160ns_ppm": np.interp(160e-9, after, deviation) * 1e6,
            "linear_at_1us_ppm": np.interp(1e-6, after, deviation) * 1e6,
            "linear_ptp_judged_ppm": np.ptp(deviation[(after >= 120e-9) & (after <= 160e-9)]) * 1e6}


def period_means(time, values, edges):
    means = []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = (time >= start) & (time <= stop)
        if np.count_nonzero(inside) < 2:
            raise WaveformError(f"period_means: fewer than two samples from {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
        means.append(np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0]))
    means = np.array(means)
    if not np.all(np.isfinite(means)):
        raise WaveformError("period_means: a period's mean is nan or inf")
    return means


def measure(waves, step_at, vdd):
    time = waves["time"]
    current = np.abs(waves[CURRENT.lower()] if CURRENT.lower() in waves else waves[CURRENT])
    rises = crossings(time, waves["v(refs)"], vdd / 2, "rise")
    if len(rises) < 12:
        raise WaveformError(f"measure: {len(rises)} reference rises, too few to judge a step")
    means = period_means(time, current, rises)
    centres = rises[1:]

    # Take the level over the 10 periods before the step
    before = (centres <= step_at) & (centres > step_at - 10 * TREF)
    after = centres > step_at
    if np.count_nonzero(before) < 10 or centres[-1] < step_at + JUDGED_AFTER_S:
        raise WaveformError(f"measure: the run needs 10 periods before the step and {JUDGED_AFTER_S * 1e9:g} ns "
                            f"after it, and has {np.count_nonzero(before)} and "
                            f"{max(0.0, centres[-1] - step_at) * 1e9:.1f} ns")
    level = means[before].mean()
    drift_before = (means[before][-1] - means[before][0]) / level
    deviation = means[after] / level - 1
    after_time = centres[after] - step_at
    largest = deviation[np.argmax(np.abs(deviation))]
    at_judged = np.interp(JUDGED_AFTER_S, after_time, deviation)
    judged = (after_time >= JUDGED_AFTER_S - 10 * TREF) & (after_time <= JUDGED_AFTER_S)
    judged_ptp = np.ptp(deviation[judged])

    # Check the start: within 0.1 % of the level about 1 us after en
    start = np.interp(EN_S + START_CHECK_S, centres, means) / level - 1

    x = waves["v(xring.xreference.x)"]
    vgate = waves["v(xring.xreference.vgate)"]
    return {"level_ua": level * 1e6, "drift_before_ppm": drift_before * 1e6, "largest_ppm": largest * 1e6,
            "largest_at_ns": after_time[np.argmax(np.abs(deviation))] * 1e9, "at_160ns_ppm": at_judged * 1e6,
            "judged_ptp_ppm": judged_ptp * 1e6, "start_1us_ppm": start * 1e6,
            "x_mean_v": float(period_means(time, x, rises)[before].mean()),
            "vgate_v": float(period_means(time, vgate, rises)[before].mean()),
            "series": (after_time, deviation)}


def main():
    parser = argparse.ArgumentParser(description="One long reference period on the ring's own reference.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", help="run folder (default build/ring_reference/CORNER)")
    parser.add_argument("--settle", type=int, default=375, help="reference periods before the long one")
    parser.add_argument("--after", type=int, default=50, help="reference periods after it")
    parser.add_argument("--linear", action="store_true", help="also kick the reference with its switched "
                        "capacitor taken as a resistor, and integrate the noise on vgate")
    parser.add_argument("--reuse", action="store_true", help="measure the waves of an earlier run again")
    args = parser.parse_args()

    try:
        session = Session(args.corner, args.folder or ROOT / "build" / "ring_reference" / args.corner, say=say)
        edges = 0.5e-9 + TREF / 2 + TREF * np.arange(args.settle + args.after + 1)
        edges[args.settle:] += STEP_S
        step_at = edges[args.settle]
        stop = edges[-1] + TREF / 2
        say(f"corner {session.corner}, long period ending at {step_at * 1e9:.1f} ns, run to {stop * 1e9:.1f} ns")
        started = clock.monotonic()
        if not (args.reuse and (session.folder / "step.dat").is_file()):
            session.run("step", deck(session, edges, stop))
            say(f"run took {clock.monotonic() - started:.1f} s")
        waves = read_wrdata(session.folder / "step.dat", VECTORS)
        results = measure(waves, step_at, session.vdd)
        if args.linear:
            say("linear run: switched capacitor as a resistor, noise on vgate from 10 kHz to 10 MHz")
            results.update(linear(session))
    except (SimulationFailed, WaveformError) as error:
        say(f"failed: {error}")
        return 1

    after_time, deviation = results.pop("series")
    np.savetxt(session.folder / "step.csv", np.column_stack([after_time, deviation]), delimiter=",",
               header="after_s,deviation", comments="")
    for name, value in results.items():
        figure(name, value)
    # Judge the spread over the loop bench's window, about 1 ps of static phase, not the offset
    figure("check_settled", int(results["judged_ptp_ppm"] < 20))
    figure("check_start", int(abs(results["start_1us_ppm"]) < 1000))
    return 0


if __name__ == "__main__":
    sys.exit(main())
