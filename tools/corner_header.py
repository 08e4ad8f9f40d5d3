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


def corner_names():
    """The sign-off corners in the order of the limits file."""
    return tuple(corners())


def header(name, wscale=None, vdd=None, temp=None, params_over=None):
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
    for key, value in (params_over or {}).items():
        if key not in params:
            raise SystemExit(f"corner_header: corner {name} has no parameter {key!r}; known: {', '.join(params)}")
        params[key] = value
    changed = [f"{key} {value:g}" for key, value in (("vdd", vdd), ("temp", temp)) if value is not None]
    changed += [f"{key} {value:g}" for key, value in (params_over or {}).items()]
    lines = [f"* corner {name}" + (f", with {', '.join(changed)}" if changed else ""),
             f".include {pdk}/asap7/models/ngspice/7nm_{corner['process'].upper()}.pm",
             f".temp {corner['temp'] if temp is None else temp}",
             f".param vdd={corner['vdd'] if vdd is None else vdd}"]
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
    parser.add_argument("--vdd", type=float, help="supply in place of the corner's")
    parser.add_argument("--temp", type=float, help="temperature in C in place of the corner's")
    parser.add_argument("--param", action="append", default=[], metavar="NAME=VALUE",
                        help="a corner parameter (rscale, cscale, wscale) in place of the corner's")
    parser.add_argument("--spiceinit", metavar="FOLDER", help="also write FOLDER/.spiceinit")
    args = parser.parse_args()
    overrides = {}
    for item in args.param:
        key, _, value = item.partition("=")
        try:
            overrides[key] = float(value)
        except ValueError:
            raise SystemExit(f"corner_header: --param wants NAME=NUMBER, found {item!r}") from None
    sys.stdout.write(header(args.corner, args.wscale, args.vdd, args.temp, overrides))
    if args.spiceinit:
        spiceinit(args.spiceinit)


if __name__ == "__main__":
    main()
