#!/usr/bin/env python3
"""Lock codes for the phase8 bench."""
import argparse
import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss", "ff", "ss_cold", "ff_hot")
# Figure names of the model bench for each ratio: band, gain and the model's vc at lock
NAMES = {12: ("band12", "gain12", "vc12_lock_v"), 16: ("band", "gain", "vc_lock_v"), 20: ("band20", "gain20", "vc20_lock_v")}
UNLOCKED = re.compile(r"(?m)^(?:\w+: )+N (\d+) did not lock: .*? at band (\d+), gain (\d+);.*?runs ([0-9.]+) GHz at vlo "
                      r"and ([0-9.]+) GHz at vhi")
PRESETS = re.compile(r"(?m)^(?:\w+: )+presets vlo ([0-9.]+) V, vpivot ([0-9.]+) V, vhi ([0-9.]+) V")


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = ([-+0-9.eE]+)\s*$", text)}


def codes(log, ring_log):
    """Band, gain and starting vc at each ratio from one corner's model log."""
    found = figures(log)
    failed = {int(match[1]): match for match in UNLOCKED.finditer(log)}
    presets = PRESETS.search(ring_log)
    table = {}
    for ratio, (band, gain, vc) in NAMES.items():
        if band in found and gain in found and vc in found:
            table[str(ratio)] = {"band": int(found[band]), "gain": int(found[gain]), "vc": found[vc], "locked": True}
        elif ratio in failed:
            # Start from vc where the model's ring meets the target between its vlo and vhi rates
            match = failed[ratio]
            low, high, target = float(match[4]), float(match[5]), ratio * 0.25
            if not presets:
                raise SystemExit(f"phase8_codes: no ring presets to place vc at N = {ratio}")
            vlo, vhi = float(presets[1]), float(presets[3])
            vc = vlo + (vhi - vlo) * (target - low) / (high - low)
            table[str(ratio)] = {"band": int(match[2]), "gain": int(match[3]), "vc": round(vc, 4), "locked": False}
        else:
            raise SystemExit(f"phase8_codes: no codes for N = {ratio}")
    return table


def main():
    parser = argparse.ArgumentParser(description="Band and gain codes at lock from the model bench's logs.")
    parser.add_argument("run", help="folder holding model/CORNER/command.log and ring/CORNER/command.log")
    parser.add_argument("--name", required=True, help="the run as the table should name it")
    parser.add_argument("--logs", help="one log a corner, with {corner} in its path, holding the codes and the "
                                       "ring's presets (as model_nominal prints them), in place of the run's logs")
    parser.add_argument("--bench", default="model bench", help="the bench that wrote the logs, as the table names it")
    parser.add_argument("--output", default=str(ROOT / "benches" / "phase8_codes.json"))
    args = parser.parse_args()
    table = {"source": f"band, gain and vc at lock from the {args.bench} of {args.name} "
                       "(figures band, gain, band12, gain12, band20, gain20 and the vc at lock); where the logic "
                       "did not lock, the codes it stopped at and vc between the ring's vlo and vhi rates",
             "corners": {}}
    for corner in CORNERS:
        if args.logs:
            log = ring_log = Path(args.run, args.logs.format(corner=corner)).read_text()
        else:
            log = Path(args.run, "model", corner, "command.log").read_text()
            ring_log = Path(args.run, "ring", corner, "command.log").read_text()
        table["corners"][corner] = codes(log, ring_log)
    Path(args.output).write_text(json.dumps(table, indent=1) + "\n")
    print(f"phase8_codes: wrote {args.output}")


if __name__ == "__main__":
    sys.exit(main())
