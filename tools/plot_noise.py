#!/usr/bin/env python3
"""Phase noise by source."""
import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import params  # noqa: E402
from wenmere import noise  # noqa: E402

GENERATOR = "tools/plot_noise.py"


def main():
    parser = argparse.ArgumentParser(description="Output phase noise by source after the loop's shaping.")
    parser.add_argument("noise", help="noise_CORNER.json from the model bench's run folder or from wenmere.noise, "
                                      "or a parameter file with a noise section and the lock point given below")
    parser.add_argument("output", nargs="?", help="PNG to write (default doc/plots/noise_CORNER.png)")
    parser.add_argument("--n", type=int, help="ratio, for a parameter file")
    parser.add_argument("--band", type=int, help="band code, for a parameter file")
    parser.add_argument("--gain", type=int, help="gain code, for a parameter file")
    parser.add_argument("--vc", type=float, help="vc at lock in V, for a parameter file")
    args = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # Load the lock point, its parameter file and the measured noise
    print(f"plot_noise: reading {args.noise}", flush=True)
    saved = json.loads(Path(args.noise).read_text())

    # Take a parameter file as its own source, at the lock point given
    if "presets_v" in saved:
        if None in (args.n, args.band, args.gain, args.vc):
            parser.error("a parameter file needs --n, --band, --gain and --vc")
        saved = {"corner": saved["corner"], "params": args.noise, "n": args.n, "band": args.band, "gain": args.gain,
                 "vc": args.vc, "noise": saved["noise"]}
    p = params.load(saved["params"])
    n, band, gain, vc = saved["n"], saved["band"], saved["gain"], saved["vc"]
    section = saved["noise"]
    jitter = noise.jitter_shares(p, section, n, band, gain, vc)
    freq = np.geomspace(1e4, 1.25e8, 400)
    shaped = noise.shaped_phase_noise(p, section, n, band, gain, vc, freq)
    total = sum(shaped.values())

    # Draw L(f) = S_phi/2, largest share first
    figure, axis = plt.subplots(figsize=(6.4, 4.2))
    order = sorted(shaped, key=jitter.get, reverse=True)
    for index, name in enumerate(order):
        level = np.full(freq.size, np.nan)
        shown = shaped[name] > 1e-250
        level[shown] = 10 * np.log10(shaped[name][shown] / 2)
        style = "-" if index < 10 else "--"
        axis.semilogx(freq, level, style, linewidth=1, label=f"{name.replace('_', ' ')}, {jitter[name]:.3f} ps")
    axis.semilogx(freq, 10 * np.log10(total / 2), "k", linewidth=2, label=f"total, {jitter['total']:.3f} ps")
    axis.set_xlabel("Offset frequency (Hz)")
    axis.set_ylabel("L(f) at the output carrier (dBc/Hz)")
    axis.set_ylim(10 * math.log10(total.max() / 2) - 60, 10 * math.log10(total.max() / 2) + 5)
    source = Path(saved["params"]).name
    axis.set_title(f"Phase noise by source, {saved['corner']}, N = {n}, band {band}, gain {gain}, vc {vc:.3f} V\n"
                   f"{GENERATOR} on {Path(args.noise).name} ({source}); jitter 10 kHz to 125 MHz", fontsize=8)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=6.5, loc="lower left", ncol=2)
    figure.tight_layout()
    output = Path(args.output or ROOT / "doc" / "plots" / f"noise_{saved['corner']}.png")
    figure.savefig(output, dpi=100)
    print(f"plot_noise: wrote {output}, total {jitter['total']:.3f} ps", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
