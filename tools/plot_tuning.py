#!/usr/bin/env python3
"""Ring tuning curves: frequency against vc for every band, one panel a sign-off corner.

Reads the ring.json that the ring bench writes in its run folder. Each band is drawn through vlo and
vhi at the lowest gain code the trim can end on at that corner, and through vpivot, where the code
does not matter.
"""
import argparse
import json
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

from corner_header import corner_names  # noqa: E402

CORNERS = corner_names()


def load(path):
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"plot_tuning: no ring bench results at {path}")
    try:
        record = json.loads(path.read_text())
        presets = record["presets_v"]
        bands = record["bands"]
        for band in bands:
            values = (band["f_vlo_hz"], band["f_vpivot_hz"], band["f_vhi_hz"])
            if not all(isinstance(value, (int, float)) and math.isfinite(value) and value > 0 for value in values):
                raise ValueError(f"band {band['band']} holds a bad frequency")
            int(band["gain"])
        for name in ("vlo", "vpivot", "vhi"):
            float(presets[name])
    except (ValueError, KeyError, TypeError) as error:
        raise SystemExit(f"plot_tuning: garbled ring bench results in {path}: {error}") from None
    if len(bands) != 16:
        raise SystemExit(f"plot_tuning: {path} holds {len(bands)} bands, not 16")
    return record


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("results", nargs="*", help="ring.json of each corner, in the limits file's order")
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots" / "tuning_curves.png"))
    args = parser.parse_args()
    paths = args.results or [ROOT / "build" / "ring" / f"bench-{corner}" / "ring.json" for corner in CORNERS]
    records = [load(path) for path in paths]

    # Draw one panel a corner
    figure, axes = plt.subplots(1, len(records), figsize=(3.2 * len(records), 3.4), sharey=True)
    axes = [axes] if len(records) == 1 else list(axes)
    for axis, record in zip(axes, records):
        presets = record["presets_v"]
        volts = [presets["vlo"], presets["vpivot"], presets["vhi"]]
        axis.axhspan(3.0, 5.0, color="0.92", zorder=0)
        colours = plt.cm.viridis([index / 15 for index in range(16)])
        for band, colour in zip(record["bands"], colours):
            ghz = [band["f_vlo_hz"] / 1e9, band["f_vpivot_hz"] / 1e9, band["f_vhi_hz"] / 1e9]
            axis.plot(volts, ghz, "o-", color=colour, linewidth=0.9, markersize=2)
        axis.set_title(f"{record['corner']}, vdd {record['vdd']:g} V, gain {record['bands'][0]['gain']}", fontsize=9)
        axis.set_xlabel("vc (V)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("ring frequency (GHz), bands 0 to 15", fontsize=8)
    figure.tight_layout()

    # Save small
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=90)
    print(f"plot_tuning: {len(records)} corners from {', '.join(str(path) for path in paths)} into {out} "
          f"({out.stat().st_size // 1024} kB)", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
