#!/usr/bin/env python3
"""Generates doc/model_offset_sweep.csv and doc/datasheet_model_offset.png from the runs of make model-offset-sweep."""

import argparse
import csv
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet_plots  # noqa: E402
from model import offset_sweep  # noqa: E402

CORNERS = datasheet_plots.CORNERS
COLOURS = datasheet_plots.COLOURS
PATHS = {"lsb": ("LSB (low-pass) comparator", "-"), "usb": ("USB (high-pass) comparator", "--")}


class SweepError(ValueError):
    pass


def read_corner(runs, corner):
    """Rows of one corner's sweep from the first of the run folders that holds it, checked to be
    whole: every path at every step."""
    held = [Path(folder) / "spec/model_offset_sweep" / corner / offset_sweep.TABLE for folder in runs]
    path = next((candidate for candidate in held if candidate.exists()), held[0])
    try:
        with open(path, newline="") as source:
            rows = list(csv.DictReader(source))
    except OSError as error:
        raise SweepError(f"cannot read {path}: {error.strerror}") from None
    if not rows or list(rows[0].keys()) != offset_sweep.COLUMNS:
        raise SweepError(f"{path} has no rows or other columns than {offset_sweep.COLUMNS}")
    if any(None in row.values() or None in row for row in rows):
        raise SweepError(f"{path} has a row of another length than its header")
    try:
        for row in rows:
            row["sigma"] = float(row["sigma"])
            row["offset_mv"] = float(row["offset_mv"])
            row["bit_errors"] = int(row["bit_errors"])
            row["bits_compared"] = int(row["bits_compared"])
    except ValueError as error:
        raise SweepError(f"{path}: {error}") from None
    for name in PATHS:
        sigmas = sorted(row["sigma"] for row in rows if row["path"] == name)
        if len(sigmas) < 3 or 0.0 not in sigmas or sigmas[0] != -sigmas[-1]:
            raise SweepError(f"{path}: the {name} sweep is not whole and symmetric about 0")
    return rows


def write_table(rows_by_corner, path):
    with open(path, "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["corner"] + offset_sweep.COLUMNS)
        for corner, rows in rows_by_corner.items():
            for row in rows:
                writer.writerow([corner] + [row[column] for column in offset_sweep.COLUMNS])


def plot(rows_by_corner, path):
    figure, axis = datasheet_plots.figure_and_axes(figsize=(6.4, 3.8))
    for corner, rows in rows_by_corner.items():
        for name, (label, style) in PATHS.items():
            points = sorted((row["sigma"], row["bit_errors"]) for row in rows if row["path"] == name)
            axis.plot([s for s, _ in points], [max(e, 0.5) for _, e in points], style, marker=".", markersize=4,
                      linewidth=1, color=COLOURS[corner], label=f"{corner}, {label}")
    axis.set_yscale("log")
    axis.set_xlabel("offset difference of the comparator pair (sigma of 3.37 mV)")
    axis.set_ylabel("bit errors in 2000 (0 drawn at 0.5)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7)
    datasheet_plots.save(figure, path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, nargs="+", help="the --out folders of the sweep's signoff sim")
    parser.add_argument("--table", type=Path, default=ROOT / "doc/model_offset_sweep.csv")
    parser.add_argument("--plot", type=Path, default=ROOT / "doc/datasheet_model_offset.png")
    args = parser.parse_args()
    try:
        rows = {corner: read_corner(args.runs, corner) for corner in CORNERS}
    except SweepError as error:
        print(f"model_offset_plot: {error}", file=sys.stderr)
        return 1
    write_table(rows, args.table)
    plot(rows, args.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
