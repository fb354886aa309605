"""Start, end and length of each run in sign-off's run folders, in minutes from the first start.

signoff writes a run's command line (*.cmd) when the run starts and its logs as it goes, so a run
lasts from its .cmd file's time to the latest time of any file in its folder."""

import argparse
import sys
from pathlib import Path


def runs(root):
    out = []
    for command in sorted(Path(root).rglob("*.cmd")):
        folder = command.parent
        start = command.stat().st_mtime
        end = max(path.stat().st_mtime for path in folder.iterdir() if path.is_file())
        out.append((start, end, str(command.relative_to(root).with_suffix(""))))
    return out


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("roots", nargs="+", help="run folders, such as build/signoff/demod")
    args = parser.parse_args()
    table = []
    for root in args.roots:
        found = runs(root)
        if not found:
            print(f"bench_times: no run in {root}", file=sys.stderr)
            return 1
        table += [(start, end, f"{Path(root).name}/{name}") for start, end, name in found]
    origin = min(start for start, _, _ in table)
    print(f"{'start':>7} {'end':>7} {'min':>6}  run")
    for start, end, name in sorted(table):
        print(f"{(start - origin) / 60:7.1f} {(end - origin) / 60:7.1f} {(end - start) / 60:6.1f}  {name}")
    total = sum(end - start for start, end, _ in table) / 60
    print(f"sum of run lengths {total:.1f} minutes; runs nest in faults and commands, so the sum counts some twice")
    return 0


if __name__ == "__main__":
    sys.exit(main())
