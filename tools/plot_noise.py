#!/usr/bin/env python3
"""Output phase noise by source after the loop's shaping, with each source's integrated jitter.

Reads the JSON that `python3 -m wenmere.noise` writes (parameter file, lock point and noise section)
and draws L(f) at the output carrier for the ring, detector, filter, bias and divider, and their sum.
"""
import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import analysis, params  # noqa: E402
from model.params import NOISE_SOURCES  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("noise", help="JSON written by wenmere.noise (noise_CORNER.json)")
    parser.add_argument("output", nargs="?", default=str(ROOT / "doc" / "plots" / "phase_noise_ss.png"))
    args = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # Load the lock point and its parameters with the measured noise
    saved = json.loads(Path(args.noise).read_text())
    print(f"plot_noise: reading {args.noise}", flush=True)
    data = json.loads(Path(saved["params"]).read_text())
    data["noise"] = saved["noise"]
    p = params.from_dict(data, f"{saved['params']} with the noise of {args.noise}")
    n, band, gain, vc = saved["n"], saved["band"], saved["gain"], saved["vc"]
    jitter = analysis.jitter_ps(p, n, band, gain, vc)
    response = analysis.loop_response(p, n, band, gain, vc)

    # Shape every source by the loop
    freq = np.geomspace(1e4, 1.25e8, 400)
    closed = response.closed_loop(response.at(freq))
    carrier = n * p.fref_hz
    shaped = {"ring": analysis._interpolate_psd(p.noise.freq_hz, p.noise.ring_rad2_per_hz, freq)
              * np.abs(1 - closed) ** 2}
    for name in NOISE_SOURCES:
        shaped[name] = (analysis._interpolate_psd(p.noise.freq_hz, p.noise.input_s2_per_hz[name], freq)
                        * np.abs(closed) ** 2 * (2 * math.pi * carrier) ** 2)
    total = sum(shaped.values())

    # Draw L(f) = S_phi/2 for each source
    figure, axis = plt.subplots(figsize=(7.5, 4.8))
    # Leave out the points where a source is zero, such as the bias above its filter
    for name, values in shaped.items():
        level = np.full(freq.size, np.nan)
        shown = values > 1e-250
        level[shown] = 10 * np.log10(values[shown] / 2)
        axis.semilogx(freq, level, label=f"{name}, {jitter[name]:.3f} ps")
    axis.semilogx(freq, 10 * np.log10(total / 2), "k", linewidth=2, label=f"total, {jitter['total']:.3f} ps")

    # Add the ring with its nodes' correlation kept, when the run made that cross-check
    correlated = saved.get("figures", {}).get("ring_correlated_rad2_per_hz")
    if correlated is not None:
        data["noise"] = dict(saved["noise"], ring_rad2_per_hz=correlated)
        check = params.from_dict(data, "correlated ring")
        bound = analysis.jitter_ps(check, n, band, gain, vc)
        ring = analysis._interpolate_psd(check.noise.freq_hz, check.noise.ring_rad2_per_hz, freq) * np.abs(1 - closed) ** 2
        axis.semilogx(freq, 10 * np.log10(ring / 2), "--", color="C0",
                      label=f"ring, nodes correlated (cross-check), {bound['ring']:.3f} ps")
    axis.set_xlabel("Offset frequency (Hz)")
    axis.set_ylabel("L(f) at the output carrier (dBc/Hz)")
    axis.set_ylim(max(-170, 10 * math.log10(total.min() / 2) - 40), 10 * math.log10(total.max() / 2) + 10)
    axis.set_title(f"Output phase noise by source, {saved['corner']}, N = {n}, band {band}, gain {gain}, "
                   f"vc {vc:.3f} V\nestimate from ISF and .noise; jitter rms 10 kHz to 125 MHz", fontsize=9)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8, loc="lower left")
    figure.tight_layout()
    figure.savefig(args.output, dpi=120)
    print(f"plot_noise: wrote {args.output}, total {jitter['total']:.3f} ps", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
