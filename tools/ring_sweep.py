#!/usr/bin/env python3
"""Ring oscillator sweep over band, gain code and vc."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "blocks" / "ring.sp"
FIGURES = ("freq_ghz", "power_mw", "swing_out", "swing_ring")


def prepare(folder, corner):
    folder.mkdir(parents=True, exist_ok=True)
    header = subprocess.run([sys.executable, str(ROOT / "tools" / "corner_header.py"), corner,
                             "--spiceinit", str(folder)], check=True, capture_output=True, text=True)
    (folder / "header.spice").write_text(header.stdout)
    cells = [path.read_text() for path in sorted((ROOT / "analog").glob("*.sp")) if path.name != "pll.sp"]
    (folder / "cells.spice").write_text("\n".join(cells))


def simulate(folder, band, gain, vcfrac):
    deck = DECK.read_text()
    deck, count = re.subn(r"^\.param band=.*$", f".param band={band} gain={gain} vcfrac={vcfrac}", deck, flags=re.M)
    if count != 1:
        raise SystemExit("ring_sweep: no .param band line in the deck")
    name = f"ring_b{band}_g{gain}_v{vcfrac}"
    (folder / f"{name}.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                         env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    log = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(log)
    if re.search(r"transient solution failed|aborted|timestep too small|^error", log, flags=re.I | re.M):
        return None
    figures = {}
    for key in FIGURES:
        match = re.search(rf"^{key} = ([-+0-9.eE]+)", log, flags=re.M)
        figures[key] = float(match.group(1)) if match else None
    return figures


def report(results, fractions, folder):
    """Print Kvco over the vc span and the overlap of adjacent bands."""
    if len(fractions) < 2:
        return
    low, high = min(fractions), max(fractions)
    vdd = float(re.search(r"\.param vdd=(\S+)", (folder / "header.spice").read_text()).group(1))
    span = (high - low) * vdd
    print(f"{'band':>4} {'gain':>4} {'Kvco GHz/V':>10} {'Kvco/f /V':>9} {'overlap %':>9}", flush=True)
    worst = None
    for gain in sorted({key[0] for key in results}):
        previous = None
        for band in sorted({key[1] for key in results if key[0] == gain}):
            f_low, f_high = results.get((gain, band, low)), results.get((gain, band, high))
            if f_low is None or f_high is None:
                previous = None
                continue
            f_mid = results.get((gain, band, 0.6), (f_low + f_high) / 2)
            kvco = (f_high - f_low) / span
            overlap = ""
            if previous is not None and previous[0] == band - 1:
                share = 100 * (previous[2] - f_low) / min(previous[2] - previous[1], f_high - f_low)
                worst = share if worst is None else min(worst, share)
                overlap = f"{share:9.1f}"
            print(f"{band:4d} {gain:4d} {kvco:10.3f} {kvco / f_mid:9.3f} {overlap:>9}", flush=True)
            previous = (band, f_low, f_high)
    if worst is not None:
        print(f"overlap_min_pct = {worst:.1f}", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--bands", default="0-15", help="list or range, e.g. 0-15 or 5,8,11")
    parser.add_argument("--gains", default="8")
    parser.add_argument("--vc", default="0.6", help="vc as fractions of vdd, e.g. 0.3,0.6,0.9")
    parser.add_argument("--folder", default=None)
    args = parser.parse_args()

    def numbers(text):
        values = []
        for part in text.split(","):
            if "-" in part:
                low, high = part.split("-")
                values += list(range(int(low), int(high) + 1))
            else:
                values.append(int(part))
        return values

    folder = Path(args.folder) if args.folder else ROOT / "build" / "ring" / f"sweep-{args.corner}"
    prepare(folder, args.corner)
    fractions = [float(value) for value in args.vc.split(",")]
    print(f"ring_sweep: corner {args.corner} in {folder}", flush=True)
    print(f"{'band':>4} {'gain':>4} {'vc/vdd':>6} {'f/GHz':>8} {'P/mW':>6} {'swing':>6} {'ring':>6}", flush=True)
    failures = 0
    results = {}
    for gain in numbers(args.gains):
        for band in numbers(args.bands):
            for fraction in fractions:
                figures = simulate(folder, band, gain, fraction)
                if figures is None or figures["freq_ghz"] is None:
                    failures += 1
                    print(f"{band:4d} {gain:4d} {fraction:6.2f}   failed, see the log in {folder}", flush=True)
                    continue
                results[(gain, band, fraction)] = figures["freq_ghz"]
                print(f"{band:4d} {gain:4d} {fraction:6.2f} {figures['freq_ghz']:8.4f} {figures['power_mw']:6.3f}"
                      f" {figures['swing_out']:6.3f} {figures['swing_ring']:6.3f}", flush=True)
    report(results, fractions, folder)
    print(f"ring_sweep: done, {failures} failed", flush=True)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
