"""One table of the offset links: bit errors, window figures by polarity and the lost bits' causes."""

import argparse
import collections
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import lost_bits  # noqa: E402
from datasheet_plots import RecordError, read_figures  # noqa: E402

from link import analysis  # noqa: E402

REQUIRED = ["bit_errors", "bits_compared", "shortest_true_ns", "true_margin_sd", "widest_glitch_ns"]
# printed only where the run has pulses of the kind
OPTIONAL = ["glitch_margin_sd", "into_plus_shortest_true_ns", "into_minus_shortest_true_ns",
            "at_rise_widest_glitch_ns", "at_fall_widest_glitch_ns"]
COLUMNS = ["run", "corner", "bit errors (compared)", "shortest true", "true margin sd", "widest glitch",
           "glitch margin sd", "shortest true into +, into -", "widest glitch at CARRIER rise, fall", "lost bits"]


def optional(path, name):
    try:
        return f"{read_figures(path, [name])[name]:g}"
    except RecordError:
        return "none"


def causes(folder):
    waves = folder / "link_waves.npz"
    if not waves.exists():
        return "no waveforms"
    counts = collections.Counter()
    for row in lost_bits.read(lost_bits.load(waves)):
        for cause in row[3].split("; "):
            counts[cause] += 1
    return ", ".join(f"{count} {cause}" for cause, count in sorted(counts.items())) or "none"


def row(log):
    folder = log.parent
    corner, bench = folder.name, folder.parent.name
    figures = read_figures(log, REQUIRED)
    found = {name: optional(log, name) for name in OPTIONAL}
    return [bench, corner, f"{figures['bit_errors']:g} ({figures['bits_compared']:g})",
            f"{figures['shortest_true_ns']:g}", f"{figures['true_margin_sd']:g}", f"{figures['widest_glitch_ns']:g}",
            found["glitch_margin_sd"],
            f"{found['into_plus_shortest_true_ns']}, {found['into_minus_shortest_true_ns']}",
            f"{found['at_rise_widest_glitch_ns']}, {found['at_fall_widest_glitch_ns']}", causes(folder)]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", type=Path, help="signoff sim --out folders")
    args = parser.parse_args()
    logs = sorted(log for folder in args.folders for log in folder.glob("spec/*/*/command.log"))
    if not logs:
        print("offset_summary: no command.log under the folders", file=sys.stderr)
        return 1
    print("| " + " | ".join(COLUMNS) + " |")
    print("|" + "---|" * len(COLUMNS))
    failed = 0
    for log in logs:
        try:
            print("| " + " | ".join(row(log)) + " |")
        except (RecordError, analysis.LinkError) as error:
            failed += 1
            print(f"| {log.parent.parent.name} | {log.parent.name} | failed: {error} |" + " |" * (len(COLUMNS) - 3))
    if failed:
        print(f"offset_summary: {failed} of {len(logs)} runs printed no figures", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
