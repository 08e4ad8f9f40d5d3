#!/usr/bin/env python3
"""Output duty against input duty."""
import argparse
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

from corner_header import corner_names  # noqa: E402
from wenmere.spice import figures  # noqa: E402

CORNERS = corner_names()
# Case name, input duty of p2 in %, and whether n2 is an equal-duty copy half a period later
CASES = (("c40", 40, False), ("c50", 50, False), ("c60", 60, False), ("e40", 40, True), ("e60", 60, True))
COLOURS = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green", "ss_cold": "tab:purple", "ff_hot": "tab:orange"}


class DutyPlotError(ValueError):
    """A log or limits file that the plot cannot use."""


def read_log(text, name="log"):
    """Worst duty error of each case from a dcc bench log: case -> %."""
    if not isinstance(text, str) or not text.strip():
        raise DutyPlotError(f"{name} is missing or empty")
    found = figures(text)
    errors = {}
    for case, _, _ in CASES:
        value = found.get(f"duty_error_{case}_pct")
        if value is None:
            raise DutyPlotError(f"{name} has no line duty_error_{case}_pct")
        if not math.isfinite(value) or value < 0:
            raise DutyPlotError(f"{name}: duty_error_{case}_pct is {value}")
        errors[case] = value
    return errors


def duty_limit(text):
    """The duty row's max from the limits file."""
    try:
        rows = tomllib.loads(text).get("spec", [])
    except tomllib.TOMLDecodeError as error:
        raise DutyPlotError(f"the limits file does not parse: {error}") from None
    for row in rows:
        if row.get("name") == "duty" and isinstance(row.get("max"), (int, float)):
            return float(row["max"])
    raise DutyPlotError("the limits file has no duty row with a max")


def draw(errors, limit, label, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # Draw complementary cases as lines and equal-duty cases as open markers
    figure, axis = plt.subplots(figsize=(7.0, 3.4))
    for corner, cases in errors.items():
        colour = COLOURS.get(corner, "k")
        complementary = [(duty, cases[case]) for case, duty, equal in CASES if not equal]
        equal = [(duty, cases[case]) for case, duty, same in CASES if same]
        axis.plot(*zip(*complementary), "o-", color=colour, label=f"{corner}, complementary")
        axis.plot(*zip(*equal), "s", color=colour, markerfacecolor="none", markersize=7,
                  label=f"{corner}, equal duty half a period apart")
    axis.axhline(limit, color="k", linestyle="--", linewidth=1)
    axis.text(38.3, limit, f"limit {limit:g} %", va="bottom", fontsize=7)
    axis.set_xlim(38, 62)
    axis.set_ylim(0, limit * 1.25)
    axis.set_xticks([40, 50, 60])
    axis.set_xlabel("input duty of the ring phase (%)", fontsize=8)
    axis.set_ylabel("worst output duty error over seeds (%)", fontsize=8)
    axis.set_title(f"dcc bench, schematic, {label}", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=6, loc="upper left", bbox_to_anchor=(1.02, 1.0))
    figure.tight_layout()

    # Save small
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=90)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Output duty error against input duty from the dcc bench's logs.")
    parser.add_argument("--run", help="sign-off run folder, whose spec/dcc/CORNER/command.log are read")
    parser.add_argument("--log", action="append", default=[], metavar="CORNER=PATH",
                        help="a dcc bench log for one corner, in place of --run")
    parser.add_argument("--label", required=True, help="the run the logs come from, printed in the title")
    parser.add_argument("--limits", default=str(ROOT / "signoff" / "pll.limits.toml"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots" / "duty_input.png"))
    args = parser.parse_args()
    say = lambda text: print(f"plot_duty: {text}", flush=True)  # noqa: E731

    # Find one log a corner
    try:
        if args.log:
            logs = dict(item.split("=", 1) for item in args.log)
        elif args.run:
            logs = {corner: Path(args.run) / "spec" / "dcc" / corner / "command.log" for corner in CORNERS}
        else:
            raise DutyPlotError("give --run or --log")
        errors = {}
        for corner, path in logs.items():
            path = Path(path)
            if not path.is_file():
                raise DutyPlotError(f"no dcc log at {path}")
            errors[corner] = read_log(path.read_text(errors="replace"), str(path))
            say(f"{corner}: " + ", ".join(f"{case} {value:g} %" for case, value in errors[corner].items()))
        limits = Path(args.limits)
        limit = duty_limit(limits.read_text() if limits.is_file() else "")
    except (DutyPlotError, ValueError) as error:
        print(f"plot_duty: {error}", file=sys.stderr)
        return 1

    draw(errors, limit, args.label, args.out)
    say(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
