#!/usr/bin/env python3
"""Doubled wire loads."""
import argparse
import csv
import io
import math
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

from corner_header import corner_names  # noqa: E402

CONFIG = "signoff/pll.toml"
LIMITS = ROOT / "signoff" / "pll.limits.toml"
CORNERS = corner_names()
LOADS = {"stated": 1.0, "doubled": 2.0}
# Benches whose figures come from transistors; the logic and flow benches have no wire load
BENCHES = ("ring", "dcc", "model", "loop")
SKIPPED = {"logic": "simulates the RTL around the model, which no wire load reaches",
           "flow": "routes the logic with its own extracted wires"}
# The ring's cover: row, its figure, and whether the figure must stay above its bound
COVER = {"range_low": ("f_low_ghz", False), "range_high": ("f_high_ghz", True)}


class WiresError(ValueError):
    """A run or a file that the table cannot use."""


class RunGaveNothing(WiresError):
    """A run that exited non-zero without a figure."""


# Limits and margins

def limits(text):
    """Rows of the limits file: name -> (figure, low, high, unit, corners or None)."""
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise WiresError(f"limits file does not parse: {error}") from None
    rows = {}
    for row in data.get("spec", []):
        if "name" not in row or "figure" not in row:
            raise WiresError(f"a [[spec]] row lacks name or figure: {row}")
        low, high = row.get("min"), row.get("max")
        if low is None and high is None:
            raise WiresError(f"row {row['name']} has neither min nor max")
        rows[row["name"]] = (row["figure"], low, high, row.get("unit", ""), row.get("corners"))
    if not rows:
        raise WiresError("the limits file has no [[spec]] row")
    return rows


def margin(value, low, high):
    """Distance from the value to the nearer bound it must keep; negative when the row is missed."""
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise WiresError(f"value {value!r} is not a finite number")
    distances = []
    if low is not None:
        distances.append(value - low)
    if high is not None:
        distances.append(high - value)
    if not distances:
        raise WiresError("a margin needs a min or a max")
    return min(distances)


def limit_text(low, high, unit):
    unit = f" {unit}" if unit else ""
    if low is not None and high is not None:
        return f"{low:g} to {high:g}{unit}"
    return f"at least {low:g}{unit}" if low is not None else f"at most {high:g}{unit}"


def breaking_scale(stated, doubled, bound, keep_above):
    """wscale at which a straight line through the stated (1) and doubled (2) figures meets the bound.

    Returns None when the line moves away from the bound. A figure already past the bound at
    stated loads breaks at 1 or below, and the return is the line's crossing all the same.
    """
    for value in (stated, doubled, bound):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise WiresError(f"{value!r} is not a finite number")
    slope = doubled - stated
    if slope == 0 or (slope > 0) == keep_above:
        return None
    return 1.0 + (bound - stated) / slope


# Run results

def read_values(text, corner):
    """Rows of one sim's values.csv at one corner: row -> value."""
    if not isinstance(text, str) or not text.strip():
        raise WiresError("values.csv is missing or empty")
    reader = csv.DictReader(io.StringIO(text))
    if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
        raise WiresError(f"values.csv has no row, where and value columns: {reader.fieldnames}")
    found = {}
    for line in reader:
        where = (line.get("where") or "").split()
        if not where:
            raise WiresError(f"values.csv line without a corner: {line}")
        if where[0] != corner:
            continue
        try:
            value = float(line["value"])
        except (TypeError, ValueError):
            raise WiresError(f"values.csv row {line.get('row')} has no number: {line.get('value')!r}") from None
        if not math.isfinite(value):
            raise WiresError(f"values.csv row {line.get('row')} is {value}")
        found[line["row"]] = value
    return found


def header_scale(text):
    """The wscale that a run's corner header carries."""
    found = re.findall(r"(?im)^\.param\s+wscale\s*=\s*\{?([0-9.eE+-]+)\}?\s*$", text or "")
    if len(found) != 1:
        raise WiresError(f"the header carries {len(found)} wscale lines, not one")
    return float(found[0])


def load_result(folder, corner, scale):
    """Figures of one run folder of results/, checked against the wscale its header carried."""
    folder = Path(folder)
    status = folder / "status.txt"
    if not status.exists():
        raise WiresError(f"{folder.name}: not run")
    state = status.read_text().strip()

    # signoff sim also exits 1 when a row is missed, so a run that exited non-zero keeps the figures
    # it gave, and only a run with none fails
    values = folder / "values.csv"
    text = values.read_text() if values.exists() else ""
    if state != "0" and len(text.strip().splitlines()) < 2:
        raise RunGaveNothing(f"{folder.name}: signoff sim exited {state} with no figure")
    header = folder / "header.spice"
    if not header.exists():
        raise WiresError(f"{folder.name}: no corner header kept")
    carried = header_scale(header.read_text())
    if abs(carried - scale) > 1e-9:
        raise WiresError(f"{folder.name}: the header carries wscale {carried:g}, not {scale:g}")
    return read_values(text, corner)


def result_name(bench, corner, load):
    return f"{bench}-{corner}-{load}"


# The table

def number(value):
    return f"{value:.4g}"


def table(results_folder, limits_text, commit, benches=BENCHES):
    """The margin table in Markdown, from the result folders of one commit."""
    rows = limits(limits_text)
    lines = [
        "# Doubled wire loads",
        "",
        f"Generated by `tools/wires.py table` from the runs of `make wires` on commit {commit} (schematic and "
        "model figures from `signoff sim`, stated loads and every wire load doubled with `--at wscale=2`). "
        "Do not edit by hand.",
        "",
        "Each row of the specification at each corner where it applies: the figure with the stated loads and "
        "with doubled loads, the limit, the margin to the nearer bound in each case (negative when missed) and "
        "the change. " + " ".join(f"The {name} bench is not run here: it {why}." for name, why in SKIPPED.items()),
        "",
        "| Row | Corner | Limit | Stated | Doubled | Margin, stated | Margin, doubled | Change |",
        "|---|---|---|---|---|---|---|---|",
    ]
    problems = []
    figures = {}
    for name, (figure, low, high, unit, corners) in rows.items():
        bench = figure.split(".")[0]
        if bench not in benches:
            continue
        for corner in corners or CORNERS:
            cells = {}
            for load, scale in LOADS.items():
                try:
                    values = load_result(Path(results_folder) / result_name(bench, corner, load), corner, scale)
                    cells[load] = values[name] if name in values else None
                    if cells[load] is None:
                        problems.append(f"{result_name(bench, corner, load)}: no figure for {name}")
                except WiresError as error:
                    cells[load] = str(error).split(": ", 1)[-1]
            figures[(name, corner)] = cells
            shown = []
            for load in LOADS:
                value = cells[load]
                shown.append(number(value) if isinstance(value, float) else (value or "no figure"))
            margins = [number(margin(cells[load], low, high)) if isinstance(cells[load], float) else ""
                       for load in LOADS]
            change = (number(cells["doubled"] - cells["stated"])
                      if all(isinstance(cells[load], float) for load in LOADS) else "")
            lines.append(f"| {name} | {corner} | {limit_text(low, high, unit)} | {shown[0]} | {shown[1]} | "
                         f"{margins[0]} | {margins[1]} | {change} |")
    lines += ["", "## The ring's cover", "",
              "A straight line through the stated and doubled figures of the ring bench gives the wire scale at "
              "which band 0 at vlo would rise above 3.0 GHz or band 15 at vhi fall below 5.0 GHz. It is an "
              "estimate from two points, not a run at that scale.", "",
              "| Corner | f_low_ghz, stated / doubled | f_high_ghz, stated / doubled | Cover breaks at wscale |",
              "|---|---|---|---|"]
    for corner in CORNERS:
        parts, scales, complete = [], [], True
        for row_name, (figure_name, keep_above) in COVER.items():
            if row_name not in rows:
                raise WiresError(f"the limits file has no row {row_name}")
            _, low, high, _, _ = rows[row_name]
            cells = figures.get((row_name, corner), {})
            stated, doubled = cells.get("stated"), cells.get("doubled")
            if isinstance(stated, float) and isinstance(doubled, float):
                parts.append(f"{number(stated)} / {number(doubled)}")
                crossing = breaking_scale(stated, doubled, low if keep_above else high, keep_above)
                if crossing is not None:
                    scales.append(crossing)
            else:
                parts.append("not run")
                complete = False
        if not complete:
            reach = "not known"
        elif scales:
            reach = f"{min(scales):.2f}"
        else:
            reach = "not reached: both ends move away from their bounds"
        lines.append(f"| {corner} | {parts[0]} | {parts[1]} | {reach} |")
    return "\n".join(lines) + "\n", problems


# Runs

def run_one(job, folder, commit, say):
    bench, corner, load = job
    name = result_name(bench, corner, load)
    tree = folder / "trees" / name
    out = folder / "results" / name
    if tree.exists():
        shutil.rmtree(tree)
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    subprocess.run(["git", "clone", "-q", "--no-hardlinks", str(ROOT), str(tree)], check=True)
    subprocess.run(["git", "-C", str(tree), "checkout", "-q", "--detach", commit], check=True)
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner]
    if LOADS[load] != 1.0:
        command += ["--at", f"wscale={LOADS[load]:g}"]
    started = time.monotonic()
    with open(out / "stdout.txt", "w") as log:
        done = subprocess.run(command, cwd=tree, stdout=log, stderr=subprocess.STDOUT)
    spec = tree / "build" / "signoff" / f"pll.sim.{bench}" / "spec"
    if (spec / "values.csv").exists():
        shutil.copy(spec / "values.csv", out / "values.csv")
    headers = sorted(spec.glob(f"{bench}/*/header.spice"))
    if headers:
        shutil.copy(headers[0], out / "header.spice")
    (out / "status.txt").write_text(f"{done.returncode}\n")
    say(f"{name}: exit {done.returncode} after {time.monotonic() - started:.0f} s")
    return done.returncode


def main():
    parser = argparse.ArgumentParser(description="Every bench with stated and with doubled wire loads.")
    parser.add_argument("action", choices=("run", "table"))
    parser.add_argument("--benches", default=",".join(BENCHES))
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--jobs", type=int, default=3, help="sims side by side, each in its own clone")
    parser.add_argument("--folder", default=str(ROOT / "build" / "wires"))
    parser.add_argument("--output", default=str(ROOT / "doc" / "wires.md"))
    args = parser.parse_args()
    folder = Path(args.folder).resolve()
    say = lambda text: print(f"wires: {text}", flush=True)  # noqa: E731
    benches = [name for name in args.benches.split(",") if name]
    unknown = [name for name in benches if name not in BENCHES]
    if unknown:
        print(f"wires: unknown bench {', '.join(unknown)}; benches are {', '.join(BENCHES)}", file=sys.stderr)
        return 2
    if args.action == "run":
        dirty = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True).stdout.strip()
        if dirty:
            print("wires: the tree has changes that are not committed; the runs take the commit", file=sys.stderr)
            return 2
        commit = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True,
                                text=True, check=True).stdout.strip()
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "commit.txt").write_text(commit + "\n")
        jobs = [(bench, corner, load) for bench in benches for corner in args.corners.split(",")
                for load in LOADS]
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            codes = list(pool.map(lambda job: run_one(job, folder, commit, say), jobs))
        say(f"{sum(code != 0 for code in codes)} of {len(codes)} runs exited non-zero")
    commit_file = folder / "commit.txt"
    if not commit_file.exists():
        print(f"wires: {folder} holds no runs", file=sys.stderr)
        return 1
    text, problems = table(folder / "results", LIMITS.read_text(), commit_file.read_text().strip())
    Path(args.output).write_text(text)
    for problem in problems:
        say(problem)
    say(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
