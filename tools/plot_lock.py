#!/usr/bin/env python3
"""Lock transient plot from a loop run."""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from wenmere.measure import crossings, phase_error, read_wrdata  # noqa: E402

TREF = 4e-9


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waves", help="loop.dat written by benches/loop.py")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--vdd", type=float, default=0.7)
    parser.add_argument("--title", default="Closed loop on transistors, tt, N = 16")
    args = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # Read the run
    print(f"plot_lock: reading {args.waves}")
    waves = read_wrdata(args.waves, ["v(ref)", "v(div)", "v(vc)"])
    time = waves["time"]
    ref = crossings(time, waves["v(ref)"], args.vdd / 2, "rise")
    div = crossings(time, waves["v(div)"], args.vdd / 2, "rise")

    # Pair each divider edge with the reference edge nearest to it
    times, errors = phase_error(div, ref)
    errors = -errors

    # Drop the first divider edge, which the bench pairs with an extra early reference edge
    times, errors = times[1:], errors[1:]

    # Draw vc and phase error
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2), dpi=100)
    step = max(1, len(time) // 4000)
    top.plot(time[::step] * 1e9, waves["v(vc)"][::step], lw=0.8)
    top.set_ylabel("vc (V)")
    top.set_title(args.title, fontsize=10)
    top.grid(alpha=0.3)
    bottom.plot(times * 1e9, errors * 1e12, ".-", ms=3, lw=0.8)
    bottom.set_ylabel("div - ref (ps)")
    bottom.set_xlabel("time (ns)")
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"plot_lock: wrote {args.output}")


if __name__ == "__main__":
    main()
