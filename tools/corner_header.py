#!/usr/bin/env python3
"""Corner header for hand runs."""
import argparse
import os
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def corners():
    limits = tomllib.loads((ROOT / "signoff" / "pll.limits.toml").read_text())
    return {corner["name"]: corner for corner in limits["corner"]}


def header(name, wscale=None):
    table = corners()
    if name not in table:
        raise SystemExit(f"corner_header: no corner {name!r}; known: {', '.join(table)}")
    corner = table[name]
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SystemExit("corner_header: PDK_ROOT is not set")
    params = dict(corner.get("params", {}))
    if wscale is not None:
        params["wscale"] = wscale
    lines = [f"* corner {name}",
             f".include {pdk}/asap7/models/ngspice/7nm_{corner['process'].upper()}.pm",
             f".temp {corner['temp']}",
             f".param vdd={corner['vdd']}"]
    lines += [f".param {key}={value}" for key, value in params.items()]
    return "\n".join(lines) + "\n"


def spiceinit(folder):
    """Write the .spiceinit that loads the kit's BSIM-CMG build."""
    pdk = os.environ["PDK_ROOT"]
    path = Path(folder) / ".spiceinit"
    path.write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")
    return path


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner")
    parser.add_argument("--wscale", type=float)
    parser.add_argument("--spiceinit", metavar="FOLDER", help="also write FOLDER/.spiceinit")
    args = parser.parse_args()
    sys.stdout.write(header(args.corner, args.wscale))
    if args.spiceinit:
        spiceinit(args.spiceinit)


if __name__ == "__main__":
    main()
