#!/usr/bin/env python3
"""Lock transient plot from a loop run."""
import argparse
import importlib.util
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from wenmere.measure import crossings, read_wrdata  # noqa: E402

SPEC = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
loop = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(loop)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waves", help="loop.dat from benches/loop.py")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--step", help="step.csv from the same run, to draw the model's response beside it")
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
    ref = ref[ref > div[0]]
    delays = loop.reference_delays(ref, div)
    step = np.loadtxt(args.step, delimiter=",", skiprows=1) if args.step else None

    # Draw vc and the reference delay at each reference edge
    rows = 3 if step is not None else 2
    figure, axes = plt.subplots(rows, 1, figsize=(6.4, 2.1 * rows + 0.4), dpi=100)
    top, middle = axes[0], axes[1]
    stride = max(1, len(time) // 4000)
    top.plot(time[::stride] * 1e9, waves["v(vc)"][::stride], lw=0.8)
    top.set_ylabel("vc (V)")
    top.set_title(args.title, fontsize=10)
    top.grid(alpha=0.3)
    middle.plot(ref * 1e9, delays * 1e12, ".-", ms=3, lw=0.8)
    middle.set_ylabel("ref after div (ps)")
    middle.set_xlabel("time (ns)")
    middle.sharex(top)
    middle.grid(alpha=0.3)

    # Draw both normalised step responses
    if step is not None:
        bottom = axes[2]
        for column, label in ((1, "loop run"), (2, "model")):
            response = step[:, column] - step[-10:, column].mean()
            bottom.plot(step[:, 0], response / response[0], ".-", ms=3, lw=0.8, label=label)
        bottom.set_ylabel("normalised deviation")
        bottom.set_xlabel("reference cycles after the 100 ps step")
        bottom.legend(fontsize=8)
        bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"plot_lock: wrote {args.output}")


if __name__ == "__main__":
    main()
