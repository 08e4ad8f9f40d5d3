#!/usr/bin/env python3
"""Margins with stated and doubled wire loads."""
import argparse
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

from wires import (BENCHES, CORNERS, LOADS, LIMITS, RunGaveNothing, WiresError, limits, load_result, margin,  # noqa: E402
                   result_name)

COLOURS = {"stated": "tab:blue", "doubled": "tab:orange"}


def run_state(folder, corner, scale):
    """Figures of one result folder, or a short word for a run that gave none.

    A run that has not finished, or that exited non-zero without a figure, is a state to mark. A
    finished run whose files are garbled raises, because the plot would otherwise hide it.
    """
    folder = Path(folder)
    status = folder / "status.txt"
    if not status.exists():
        return "not run"
    state = status.read_text().strip()
    try:
        code = int(state)
    except ValueError:
        raise WiresError(f"{folder.name}: status.txt holds {state!r}, not an exit code") from None
    try:
        return load_result(folder, corner, scale)
    except RunGaveNothing:
        return f"exit {code}"


def collect(results_folder, limits_text, benches=BENCHES):
    """Rows with a figure or a state at each corner and load: [(name, unit, low, high, {(corner, load): cell})]."""
    rows = limits(limits_text)
    runs, table = {}, []
    for name, (figure, low, high, unit, corners) in rows.items():
        bench = figure.split(".")[0]
        if bench not in benches:
            continue
        cells = {}
        for corner in corners or CORNERS:
            for load, scale in LOADS.items():
                key = result_name(bench, corner, load)
                if key not in runs:
                    runs[key] = run_state(Path(results_folder) / key, corner, scale)
                found = runs[key]
                cells[(corner, load)] = found if isinstance(found, str) else found.get(name, "no figure")
        table.append((name, unit, low, high, cells))
    return table


def margins(table):
    """Margin to the nearer bound of every cell with a figure; states are kept as they are."""
    out = []
    for name, unit, low, high, cells in table:
        out.append((name, unit, {key: margin(value, low, high) if isinstance(value, float) else value
                                 for key, value in cells.items()}))
    return out


def draw(rows, title, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # Lay out one panel a row
    columns = 4
    lines = max(1, math.ceil(len(rows) / columns))
    figure, axes = plt.subplots(lines, columns, figsize=(3.0 * columns, 2.3 * lines), squeeze=False)
    for axis in axes.flat[len(rows):]:
        axis.set_visible(False)
    for axis, (name, unit, cells) in zip(axes.flat, rows):
        corners = list(dict.fromkeys(corner for corner, _ in cells))
        numbers = [value for value in cells.values() if isinstance(value, float)]
        span = max(abs(value) for value in numbers) if numbers and any(numbers) else 1.0
        for index, corner in enumerate(corners):
            for shift, load in zip((-0.18, 0.18), LOADS):
                value = cells[(corner, load)]
                if isinstance(value, float):
                    axis.bar(index + shift, value, width=0.34, color=COLOURS[load])
                    axis.text(index + shift, value, f"{value:.3g}", ha="center",
                              va="bottom" if value >= 0 else "top", fontsize=5)
                else:
                    # Mark a run with no figure in place of its bar
                    axis.text(index + shift, 0, value, rotation=90, ha="center", va="bottom", fontsize=6,
                              color="0.35")
        axis.axhline(0, color="k", linewidth=0.8)
        axis.set_xticks(range(len(corners)))
        axis.set_xticklabels(corners, fontsize=7)
        axis.set_xlim(-0.6, len(corners) - 0.4)
        axis.set_ylim(-1.2 * span if any(value < 0 for value in numbers) else -0.15 * span, 1.35 * span)
        if not numbers:
            axis.set_yticks([])
        axis.set_title(name, fontsize=8)
        axis.set_ylabel(f"margin ({unit})" if unit else "margin", fontsize=7)
        axis.tick_params(labelsize=6)
        axis.grid(True, axis="y", linewidth=0.3)
    handles = [plt.Rectangle((0, 0), 1, 1, color=COLOURS[load]) for load in LOADS]
    figure.legend(handles, [f"{load} wire loads" for load in LOADS], loc="upper right", fontsize=7, ncol=2)
    figure.suptitle(title, fontsize=9, x=0.02, ha="left")
    figure.tight_layout(rect=(0, 0, 1, 0.95))

    # Save small
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=80)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Each row's margin with stated and doubled wire loads.")
    parser.add_argument("--folder", default=str(ROOT / "build" / "wires"), help="folder of make wires")
    parser.add_argument("--limits", default=str(LIMITS))
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots" / "wire_margins.png"))
    args = parser.parse_args()
    say = lambda text: print(f"plot_wires: {text}", flush=True)  # noqa: E731
    folder = Path(args.folder)

    # Read every result folder
    try:
        commit_file = folder / "commit.txt"
        commit = commit_file.read_text().strip() if commit_file.is_file() else ""
        limits_path = Path(args.limits)
        table = collect(folder / "results", limits_path.read_text() if limits_path.is_file() else "")
        rows = margins(table)
    except WiresError as error:
        print(f"plot_wires: {error}", file=sys.stderr)
        return 1
    marked = sum(isinstance(value, str) for _, _, cells in rows for value in cells.values())
    total = sum(len(cells) for _, _, cells in rows)
    say(f"{total - marked} of {total} cells have a figure, {marked} are marked")

    title = (f"Margin to the nearer bound (schematic and model), runs of make wires on commit {commit}; "
             "negative is a miss" if commit else "Margin to the nearer bound: make wires has not run")
    draw(rows, title, args.out)
    say(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
