#!/usr/bin/env python3
"""Block decks at the crossings of the corners."""
import argparse
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Corner, header arguments and a label for each crossing
CROSSINGS = {
    "ff-low-hot": ("ff", ["--vdd", "0.665", "--temp", "125"], "ff devices, 0.665 V, 125 C, fast passives"),
    "ss-fast-rc": ("ss", ["--param", "rscale=0.8", "--param", "cscale=0.9"], "ss devices, 0.665 V, 125 C, "
                   "rscale 0.8, cscale 0.9"),
    "ff-slow-rc": ("ff", ["--param", "rscale=1.2", "--param", "cscale=1.1"], "ff devices, 0.735 V, -40 C, "
                   "rscale 1.2, cscale 1.1"),
}

# Crossings that became sign-off corners, whose columns an earlier table may still hold
RETIRED = {"ss-cold": "ss_cold"}

# Shortest bench of each block
DECKS = {"pd": "pd", "mssf": "pd_mssf", "nocgen": "nocgen", "divider": "divider", "outbuf": "outbuf",
         "bias": "bias", "ring": "ring"}

WORDS = {1: "one", 2: "two", 3: "three", 4: "four", 5: "five", 6: "six"}
CHECK = re.compile(r"^(check_[A-Za-z0-9_]+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)
NOT_RUN = "not run"


class CrossingError(ValueError):
    """A deck's output that cannot be judged."""


def outcome(log, returncode):
    """Met and missed checks of one deck run, from the output of tools/run_deck.sh.

    A run with no check line, or one that stopped in ngspice, cannot be judged and raises, so the
    table never shows it as met.
    """
    if not isinstance(log, str):
        raise CrossingError("no deck output to read")
    checks = {}
    for name, value in CHECK.findall(log):
        try:
            number = float(value)
        except ValueError:
            raise CrossingError(f"{name} has no number: {value!r}") from None
        if number not in (0.0, 1.0):
            raise CrossingError(f"{name} is {value}, neither 0 nor 1")
        checks[name[len("check_"):]] = number == 1.0
    if "ngspice failed" in log or "errors in" in log:
        reason = next((line for line in log.splitlines() if "too small" in line.lower() or line.startswith("Error")),
                      "ngspice stopped")
        raise CrossingError(f"the run stopped: {reason.strip()[:120]}")
    if not checks:
        raise CrossingError("the deck printed no check line")
    if returncode == 0 and not all(checks.values()):
        raise CrossingError("the deck passed with a missed check, so its exit status cannot be trusted")
    if returncode != 0 and all(checks.values()):
        raise CrossingError(f"every check met but the deck exited with {returncode}")
    return checks


def run(block, crossing, folder):
    corner, header, _ = CROSSINGS[crossing]
    deck = ROOT / "benches" / "blocks" / f"{DECKS[block]}.sp"
    target = folder / f"{block}-{crossing}"
    environment = dict(os.environ, HEADER_ARGS=" ".join(header))
    started = time.monotonic()
    done = subprocess.run([str(ROOT / "tools" / "run_deck.sh"), str(deck), corner, str(target)],
                          capture_output=True, text=True, env=environment)
    wall = time.monotonic() - started
    (target / "run_deck.out").write_text(done.stdout + done.stderr)
    try:
        result = outcome(done.stdout + done.stderr, done.returncode)
    except CrossingError as error:
        result = str(error)
    print(f"crossings: {block} at {crossing} took {wall:.0f} s", flush=True)
    return block, crossing, result, wall


def cell(result, wall):
    if isinstance(result, str):
        return f"**no verdict**: {result} ({wall:.0f} s)"
    missed = [name for name, met in result.items() if not met]
    text = (f"all {len(result)} checks met" if not missed
            else f"**missed** {', '.join(missed)} ({len(result) - len(missed)} of {len(result)} met)")
    return f"{text} ({wall:.0f} s)"


def read_table(text):
    """Cells and commits of an earlier table, so that a run of some blocks keeps the other rows.

    Returns {(block, crossing): cell text} and {block: [commits]}. A table written before the
    commit column existed gives its rows no commit, and the cells of a retired crossing are dropped.
    """
    if text is None:
        return {}, {}
    rows = [line for line in text.splitlines() if line.startswith("| ")]
    header = next((line for line in rows if line.startswith("| Block |")), None)
    if header is None:
        raise CrossingError("the earlier table has no block rows")
    columns = [name.strip() for name in header.strip().strip("|").split("|")]
    named = [name for name in columns if name not in ("Block", "Deck", "Commit") and name not in RETIRED]
    unknown = [name for name in named if name not in CROSSINGS]
    if columns[:2] != ["Block", "Deck"] or unknown:
        raise CrossingError("the earlier table has columns the script does not know: "
                            f"{', '.join(unknown) or ', '.join(columns[:2])}")
    cells, commits = {}, {}
    for line in rows[rows.index(header) + 1:]:
        if set(line) <= set("|- "):
            continue
        values = [value.strip() for value in line.strip().strip("|").split("|")]
        if len(values) != len(columns):
            raise CrossingError(f"an earlier row has {len(values)} cells, not {len(columns)}: {line[:60]}")
        row = dict(zip(columns, values))
        block = row["Block"]
        if block not in DECKS:
            raise CrossingError(f"the earlier table has a row for an unknown block {block!r}")
        if row["Deck"] != f"`{DECKS[block]}`":
            raise CrossingError(f"the earlier {block} row ran deck {row['Deck']}, not `{DECKS[block]}`")
        for crossing in named:
            if row[crossing] and row[crossing] != NOT_RUN:
                cells[(block, crossing)] = row[crossing]
        if row.get("Commit"):
            commits[block] = [commit.strip() for commit in row["Commit"].split(",")]
    return cells, commits


def provenance(note, commits):
    """Say which blocks ran on which commit, in block order."""
    groups = {}
    for block in DECKS:
        if block in commits:
            groups.setdefault(tuple(commits[block]), []).append(block)
    parts = []
    for hashes, blocks in groups.items():
        names = blocks[0] if len(blocks) == 1 else f"{', '.join(blocks[:-1])} and {blocks[-1]}"
        if not hashes:
            where = "an unrecorded commit"
        elif len(hashes) == 1:
            where = f"commit {hashes[0]}"
        else:
            where = f"commits {', '.join(hashes[:-1])} and {hashes[-1]}"
        parts.append(f"of {names} on {where}")
    if not parts:
        return f"{note}, none yet"
    return f"{note} " + (parts[0] if len(parts) == 1 else f"{', '.join(parts[:-1])} and {parts[-1]}")


def table(results, note, kept=None, commit=None):
    """The crossings table, with this run's results over the cells kept from an earlier table."""
    kept_cells, kept_commits = kept or ({}, {})
    rows = []
    commits = {}
    for block, deck in DECKS.items():
        cells = []
        ran = False
        old = False
        for crossing in CROSSINGS:
            found = results.get((block, crossing))
            if found is not None:
                cells.append(cell(*found))
                ran = True
            elif (block, crossing) in kept_cells:
                cells.append(kept_cells[(block, crossing)])
                old = True
            else:
                cells.append(NOT_RUN)
        row_commits = list(kept_commits.get(block, [])) if old else []
        if ran and commit and commit not in row_commits:
            row_commits.append(commit)
        if ran or old:
            commits[block] = row_commits
        rows.append(f"| {block} | `{deck}` | {', '.join(row_commits)} | " + " | ".join(cells) + " |")

    lines = [
        "# Block decks at the crossings",
        "",
        f"Generated by `tools/crossings.py` ({provenance(note, commits)}). Do not edit by hand.",
        "",
        f"Each block's deck from `benches/blocks/` runs on the schematic at {WORDS[len(CROSSINGS)]} crossings of",
        "the specification's ranges, with its own pass conditions. A run of some blocks keeps the other",
        "rows, and the commit column gives the commit that each row's runs started from. Slow devices",
        "cold is the sign-off corner `ss_cold` and fast devices hot at the high supply is `ff_hot`, so",
        "their decks run there with `tools/run_deck.sh` and not here.",
        "",
        "| Crossing | Conditions |",
        "|---|---|",
    ]
    lines += [f"| {name} | {label} |" for name, (_, _, label) in CROSSINGS.items()]
    lines += ["", "| Block | Deck | Commit | " + " | ".join(CROSSINGS) + " |",
              "|---|---|---|" + "---|" * len(CROSSINGS)]
    lines += rows
    return "\n".join(lines) + "\n"


def current_commit():
    """Short hash of the checked-out commit, marked when the circuits or decks differ from it."""
    done = subprocess.run(["git", "-C", str(ROOT), "log", "-1", "--format=%h"], capture_output=True, text=True)
    if done.returncode != 0 or not done.stdout.strip():
        raise CrossingError("no git commit to name the runs by; give one with --commit")
    changed = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--", "analog", "benches/blocks",
                              "tools/run_deck.sh", "tools/corner_header.py"], capture_output=True, text=True)
    return done.stdout.strip() + ("-modified" if changed.stdout.strip() else "")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--blocks", default=",".join(DECKS), help="comma-separated blocks")
    parser.add_argument("--crossings", default=",".join(CROSSINGS), help="comma-separated crossings")
    parser.add_argument("--jobs", type=int, default=4, help="decks run side by side, one ngspice thread each")
    parser.add_argument("--folder", default=str(ROOT / "build" / "crossings"))
    parser.add_argument("--output", default=str(ROOT / "doc" / "crossings.md"))
    parser.add_argument("--note", default="schematic runs",
                        help="what the generated table says about its runs, ahead of their commits")
    parser.add_argument("--commit", help="commit that the runs start from, in place of the checked-out one")
    args = parser.parse_args()
    blocks = [block for block in args.blocks.split(",") if block]
    crossings = [crossing for crossing in args.crossings.split(",") if crossing]
    retired = [name for name in crossings if name in RETIRED]
    if retired:
        print(f"crossings: {retired[0]} is now the sign-off corner {RETIRED[retired[0]]}; run its decks with "
              f"tools/run_deck.sh DECK {RETIRED[retired[0]]}", file=sys.stderr)
        return 2
    unknown = [name for name in blocks if name not in DECKS] + [name for name in crossings if name not in CROSSINGS]
    if unknown:
        print(f"crossings: unknown block or crossing: {', '.join(unknown)}", file=sys.stderr)
        return 2
    # Read the earlier table and the commit before any run, since the tree can change meanwhile
    output = Path(args.output)
    try:
        kept = read_table(output.read_text() if output.exists() else None)
        commit = args.commit or current_commit()
    except CrossingError as error:
        print(f"crossings: {output}: {error}", file=sys.stderr)
        return 2
    print(f"crossings: runs start from commit {commit}; {len(kept[0])} cells kept from {output}", flush=True)

    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    jobs = [(block, crossing) for block in blocks for crossing in crossings]
    print(f"crossings: {len(jobs)} deck runs, {args.jobs} at a time, in {folder}", flush=True)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        done = list(pool.map(lambda job: run(job[0], job[1], folder), jobs))
    results = {(block, crossing): (result, wall) for block, crossing, result, wall in done}
    output.write_text(table(results, args.note, kept, commit))
    print(f"crossings: wrote {output}", flush=True)
    failed = [f"{block} at {crossing}" for (block, crossing), (result, _) in results.items()
              if isinstance(result, str) or not all(result.values())]
    for item in failed:
        print(f"crossings: {item} did not meet every check", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
