#!/usr/bin/env python3
"""Datasheet tables."""
import argparse
import csv
import io
import json
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

from wenmere.spice import figures  # noqa: E402
from wires import limit_text  # noqa: E402

DOCUMENT = ROOT / "doc" / "datasheet.md"
LIMITS = ROOT / "signoff" / "pll.limits.toml"
PROJECT = ROOT / "signoff" / "pll.toml"
PENDING = ROOT / "signoff" / "pending"
BLOCKS = ("corners", "results", "model", "pending")
BEGIN = re.compile(r"^<!-- generated: ([a-z_]+) -->$")
END = "<!-- end generated -->"
SOURCES = {
    "ring": "schematic",
    "dcc": "schematic",
    "loop": "schematic",
    "model": "model, fed by schematic block runs, with the model bench's per-corner count targets",
    "model_nominal": "model at the nominal draw, fed by schematic block runs, with the model bench's per-corner count "
                     "targets",
    "logic": "RTL under Icarus",
    "flow": "routed logic",
    "phase8": "schematic",
    "phase8_seeds_f3": "schematic",
    "phase8_seeds_f5": "schematic",
}
# Rows whose source needs more words than their bench's
ROW_SOURCES = {
    "lock_time": "model with the RTL under cocotb, fed by schematic block runs, with the model bench's per-corner "
                 "count targets",
    "duty": "schematic, worst of the nominal devices and mismatch seeds 1 to 3, at 4 GHz only",
    "model_agreement": "schematic against the model",
}
# The routed logic may have no bench yet; its rows then name their pending entry
MAY_BE_ABSENT = ("flow",)


class DatasheetError(ValueError):
    """An input that the datasheet cannot use."""


# Limits

def read_limits(text):
    """Corners and [[spec]] rows of the limits file."""
    data = parse_toml(text, "the limits file")
    corners = data.get("corner", [])
    if not corners or any("name" not in corner for corner in corners):
        raise DatasheetError("the limits file has no named [[corner]] entries")
    rows = spec_rows(data)
    if not rows:
        raise DatasheetError("the limits file has no [[spec]] row")
    return corners, rows


def read_project_rows(text):
    """The project's own [[spec]] rows, from its sign-off configuration; none is an empty list."""
    rows = spec_rows(parse_toml(text, "the project's configuration"))
    for row in rows:
        row["about"] += " (the project's own row)"
    return rows


def parse_toml(text, what):
    if not isinstance(text, str) or not text.strip():
        raise DatasheetError(f"{what} is missing or empty")
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{what} does not parse: {error}") from None


def spec_rows(data):
    rows = []
    for row in data.get("spec", []):
        for key in ("name", "figure"):
            if key not in row:
                raise DatasheetError(f"a [[spec]] row lacks {key}: {row}")
        if "." not in row["figure"]:
            raise DatasheetError(f"row {row['name']}: figure {row['figure']!r} is not BENCH.NAME")
        low, high = row.get("min"), row.get("max")
        if low is None and high is None:
            raise DatasheetError(f"row {row['name']} has neither min nor max")
        if low is not None and high is not None and low > high:
            raise DatasheetError(f"row {row['name']} has min {low} above max {high}")
        bench, figure = row["figure"].split(".", 1)
        rows.append({
            "name": row["name"], "bench": bench, "figure": figure, "min": low, "max": high,
            "unit": row.get("unit", ""), "about": row.get("about", row["name"]),
            "corners": row.get("corners"), "stretch": bool(row.get("stretch", False)),
        })
    return rows


def misses(value, low, high):
    """True when the value lies outside [low, high]."""
    return (low is not None and value < low) or (high is not None and value > high)


# Run folder

def read_values(text):
    """Figures of values.csv: (row, corner) -> (value, unit)."""
    if not isinstance(text, str) or not text.strip():
        raise DatasheetError("values.csv is missing or empty")
    reader = csv.DictReader(io.StringIO(text))
    columns = {"row", "where", "value", "unit", "netlist"}
    if reader.fieldnames is None or not columns <= set(reader.fieldnames):
        raise DatasheetError(f"values.csv lacks the columns {sorted(columns)}: {reader.fieldnames}")
    found = {}
    for line in reader:
        where = (line.get("where") or "").split()
        if not line.get("row") or not where:
            raise DatasheetError(f"values.csv line without a row or a corner: {line}")
        try:
            value = float(line["value"])
        except (TypeError, ValueError):
            raise DatasheetError(f"values.csv row {line['row']} at {where[0]} has no number: {line['value']!r}") from None
        if not math.isfinite(value):
            raise DatasheetError(f"values.csv row {line['row']} at {where[0]} is {value}")
        found[(line["row"], where[0])] = (value, (line.get("unit") or "").strip())
    return found


def read_report(text):
    """Verdict and each spec item's status and text from report.json."""
    try:
        report = json.loads(text)
        verdict = report["verdict"]
        items = report["checks"]["spec"]["items"]
        states = {item["name"]: item for item in items}
        for item in items:
            item["status"], item["text"]
    except (TypeError, ValueError, KeyError) as error:
        raise DatasheetError(f"report.json is missing or garbled: {error!r}") from None
    if not isinstance(verdict, str):
        raise DatasheetError(f"report.json has no verdict: {verdict!r}")
    return verdict, states


def read_pending(text):
    """Rows of the pending list: (key, reason), in file order."""
    rows = []
    for number, line in enumerate((text or "").splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2 or not parts[1].strip():
            raise DatasheetError(f"pending line {number} has a key and no reason: {line!r}")
        rows.append((parts[0], parts[1].strip()))
    return rows


def logged_figure(run, bench, corner, figure):
    """A figure that the bench printed in its log but sign-off did not take, or None."""
    log = Path(run) / "spec" / bench / corner / "command.log"
    if not log.is_file():
        return None
    return figures(log.read_text(errors="replace")).get(figure)


# Tables

def number(value):
    return f"{value:.6g}"


def pending_key(pending, name):
    for key, _ in pending:
        if key.endswith(f":spec:{name}"):
            return key
    return None


def source(row):
    return ROW_SOURCES.get(row["name"], SOURCES.get(row["bench"], row["bench"]))


def corner_table(corners):
    lines = ["| Corner | Devices | vdd | Temperature | rscale | cscale | wscale |",
             "|---|---|---|---|---|---|---|"]
    for corner in corners:
        params = corner.get("params", {})
        lines.append(f"| {corner['name']} | {corner.get('process', '')} | {corner.get('vdd', '')} V | "
                     f"{corner.get('temp', '')} °C | {params.get('rscale', '')} | {params.get('cscale', '')} | "
                     f"{params.get('wscale', '')} |")
    return lines


def cell(row, corner, values, run, pending, states):
    """Text of one result cell and whether it misses."""
    applies = row["corners"] is None or corner in row["corners"]
    if not applies:
        return "n/a", False
    found = values.get((row["name"], corner))
    if found is not None:
        value, unit = found
        if unit and row["unit"] and unit != row["unit"]:
            raise DatasheetError(f"row {row['name']} at {corner} is in {unit}, its limit in {row['unit']}")
        text = number(value)
        missed = misses(value, row["min"], row["max"])
        return (f"**{text}**" if missed else text), missed
    item = states.get(row["name"])
    if row["bench"] in MAY_BE_ABSENT and (item is None or "no [[bench]] named" in item["text"]):
        key = pending_key(pending, row["name"])
        return (f"**not run** (pending `{key}`)" if key else "**not run** (no pending row)"), True
    printed = logged_figure(run, row["bench"], corner, row["figure"]) if run else None
    if printed is not None and math.isfinite(printed):
        return f"**no figure** (the bench printed {number(printed)}, which sign-off did not take)", True
    return "**no figure**", True


def results_table(rows, corner_names, values, report, run, pending, label):
    """The results block (every row at every corner, with its limit, source and run) and the misses."""
    verdict, states = report
    lines = [f"Made by `tools/datasheet.py` from {label}. The sign-off verdict of that run is {verdict}.", "",
             "| Row | Limit | " + " | ".join(corner_names) + " | Source | Run |",
             "|---|---|" + "---|" * len(corner_names) + "---|---|"]
    notes, missed = [], {}
    for row in rows:
        cells, absent = [], []
        for corner in corner_names:
            text, miss = cell(row, corner, values, run, pending, states)
            cells.append(text)
            if "no figure" in text:
                absent.append(corner)
            if miss:
                missed.setdefault(row["name"], []).append(corner)
        title = f"{row['about']} (`{row['name']}`{', stretch' if row['stretch'] else ''})"
        applies = [corner for corner in corner_names if row["corners"] is None or corner in row["corners"]]
        folders = ", ".join(f"`spec/{row['bench']}/{corner}`" for corner in applies)
        lines.append(f"| {title} | {limit_text(row['min'], row['max'], row['unit'])} | " + " | ".join(cells) +
                     f" | {source(row)} | {row['bench']} bench, {folders} |")
        item = states.get(row["name"])
        if absent and item is not None:
            notes.append(f"- `{row['name']}` has no figure at {', '.join(absent)}. Sign-off says: {item['text']}")
    lines += ["", "Bold marks a figure that misses its limit, or a row with no figure where it applies. "
              "n/a marks a corner at which the row sets no limit. A stretch row gates nothing. Each run "
              "folder is inside the sign-off run named above, and its `command.log` holds the bench's output."]
    if notes:
        lines += [""] + notes
    return lines, missed


def model_table(corner_names, run):
    """Lock from cold start at each N and the lock point, as the model bench printed them."""
    names = [("lock12_us", "Lock at N = 12 (us)"), ("lock_us", "Lock at N = 16 (us)"),
             ("lock20_us", "Lock at N = 20 (us)"), ("band", "Band at N = 16"), ("gain", "Gain code at N = 16"),
             ("vc_lock_v", "vc at lock, N = 16 (V)"), ("bw_nominal_mhz", "Bandwidth without mismatch, N = 16 (MHz)"),
             ("pm_nominal_deg", "Phase margin without mismatch, N = 16 (deg)"),
             ("target_below12", "Target below vpivot, N = 12"), ("target_above12", "Target above vpivot, N = 12"),
             ("target_below", "Target below vpivot, N = 16"), ("target_above", "Target above vpivot, N = 16"),
             ("target_below20", "Target below vpivot, N = 20"), ("target_above20", "Target above vpivot, N = 20")]
    lines = ["Made by `tools/datasheet.py` from the model bench's logs (`spec/model/CORNER/command.log`) "
             "in the run named in the results. These are model figures at each corner's block parameters: the "
             "lock times and lock points from the RTL closed around the model under cocotb, bandwidth and phase "
             "margin from the sampled loop at that lock point without mismatch, and the count targets that the "
             "model set for each corner from its tuning curve. Every lock point, bandwidth and phase margin of the "
             "model here and in the results was found with these per-corner targets, while a chip writes one set "
             "for every corner (see \"Registers\").", "",
             "| Figure | " + " | ".join(corner_names) + " |", "|---|" + "---|" * len(corner_names)]
    for figure, title in names:
        cells = []
        for corner in corner_names:
            value = logged_figure(run, "model", corner, figure)
            cells.append("no figure" if value is None or not math.isfinite(value) else number(value))
        lines.append(f"| {title} | " + " | ".join(cells) + " |")
    return lines


def plain(key, rows):
    """A pending key in words."""
    about = {row["name"]: row["about"] for row in rows}
    parts = key.split(":")
    if len(parts) == 3 and parts[1] == "spec":
        return f"{about.get(parts[2], parts[2])} (`{parts[2]}`)"
    return key.replace("_", " ").capitalize()


def pending_table(pending, rows, missed):
    lines = ["Made by `tools/datasheet.py` from the pending list of this tree (`signoff/pending`) and the misses "
             "of the run named in the results. No release is cut while any of these stands.", ""]
    about = {row["name"]: row for row in rows}
    unlisted = [(name, corners) for name, corners in missed.items() if pending_key(pending, name) is None]
    if not pending and not unlisted:
        return lines + ["Nothing is open: the pending list is empty and the run missed no row."]
    lines += ["| Open item | What stands |", "|---|---|"]
    for name, corners in unlisted:
        kind = "A stretch row, which gates nothing. " if about[name]["stretch"] else ""
        lines.append(f"| {plain(f'pll:spec:{name}', rows)} | {kind}Missed at {', '.join(corners)} in the run "
                     "named in the results, and not on the pending list. |")
    for key, reason in pending:
        text = reason[0].upper() + reason[1:]
        if not text.endswith("."):
            text += "."
        lines.append(f"| {plain(key, rows)} | {text.replace('|', '/')} |")
    return lines


# Document

def replace_blocks(document, blocks):
    """The document with each generated block's body replaced; the prose is left as it is."""
    lines = document.splitlines()
    out, seen, index = [], set(), 0
    while index < len(lines):
        line = lines[index]
        match = BEGIN.match(line.strip())
        if line.strip() == END:
            raise DatasheetError(f"line {index + 1}: an end marker without its start")
        if not match:
            out.append(line)
            index += 1
            continue
        name = match.group(1)
        if name not in blocks:
            raise DatasheetError(f"line {index + 1}: unknown generated block {name!r}")
        if name in seen:
            raise DatasheetError(f"line {index + 1}: block {name!r} appears twice")
        end = next((at for at in range(index + 1, len(lines)) if lines[at].strip() == END), None)
        inner = next((at for at in range(index + 1, end or len(lines)) if BEGIN.match(lines[at].strip())), None)
        if end is None or inner is not None:
            raise DatasheetError(f"line {index + 1}: block {name!r} has no end marker")
        seen.add(name)
        out += [line] + blocks[name] + [END]
        index = end + 1
    missing = [name for name in blocks if name not in seen]
    if missing:
        raise DatasheetError(f"the document lacks the markers of {', '.join(missing)}")
    return "\n".join(out) + "\n"


def build(run, label, limits_text, pending_text, document, project_text=None):
    """The rewritten datasheet from one sign-off run folder.

    project_text, the project's sign-off configuration, adds its own [[spec]] rows after the
    specification's.
    """
    if not label or not label.strip():
        raise DatasheetError("the run needs a label")
    run = Path(run)
    values_path, report_path = run / "spec" / "values.csv", run / "report.json"
    values = read_values(values_path.read_text() if values_path.is_file() else "")
    report = read_report(report_path.read_text() if report_path.is_file() else "")
    corners, rows = read_limits(limits_text)
    if project_text is not None:
        taken = {row["name"] for row in rows}
        extra = read_project_rows(project_text)
        clash = [row["name"] for row in extra if row["name"] in taken]
        if clash:
            raise DatasheetError(f"the project's configuration repeats the specification's rows {', '.join(clash)}")
        rows += extra
    pending = read_pending(pending_text)
    names = [corner["name"] for corner in corners]
    known = {row["name"] for row in rows}
    for row, corner in values:
        if row not in known:
            raise DatasheetError(f"values.csv holds row {row}, which neither the limits file nor the project's "
                                 f"configuration has")
        if corner not in names:
            raise DatasheetError(f"values.csv holds corner {corner}, which the limits file lacks")
    results, missed = results_table(rows, names, values, report, run, pending, label)
    blocks = {
        "corners": ["Made by `tools/datasheet.py` from the specification's limits file.", ""] + corner_table(corners),
        "results": results,
        "model": model_table(names, run),
        "pending": pending_table(pending, rows, missed),
    }
    return replace_blocks(document, blocks)


def main():
    parser = argparse.ArgumentParser(description="Rewrite the generated blocks of the datasheet from a sign-off run.")
    parser.add_argument("--run", required=True, help="sign-off run folder, e.g. build/signoff/pll")
    parser.add_argument("--label", required=True, help="what the run was, e.g. 'CI run of commit 4b3d509'")
    parser.add_argument("--limits", default=str(LIMITS))
    parser.add_argument("--project", default=str(PROJECT), help="the project's configuration, for its own rows")
    parser.add_argument("--pending", default=str(PENDING))
    parser.add_argument("--document", default=str(DOCUMENT))
    args = parser.parse_args()
    say = lambda text: print(f"datasheet: {text}", flush=True)  # noqa: E731

    # Read the inputs
    try:
        limits_path, pending_path, document_path = Path(args.limits), Path(args.pending), Path(args.document)
        project_path = Path(args.project)
        for path in (limits_path, pending_path, document_path, project_path):
            if not path.is_file():
                raise DatasheetError(f"{path} does not exist")
        pending_text = pending_path.read_text()
        say(f"run {args.run}, limits {limits_path}, pending {pending_path}")
        text = build(args.run, args.label, limits_path.read_text(), pending_text, document_path.read_text(),
                     project_path.read_text())
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    # Write the document back
    document_path.write_text(text)
    say(f"rewrote the blocks {', '.join(BLOCKS)} of {document_path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
