"""Model bit errors against the comparator pair's offset difference on each path, at the run's corner."""

import argparse
import csv
import sys
from pathlib import Path

from link import analysis, stimulus
from trim.measure import WaveformError
from trim.session import SpiceError

from . import blocks, comparator, measure, run

DATA_BITS = 2000
# sigma of the pair's measured offset difference (3 sigma is 10.1 mV)
SIGMA_MV = 10.1 / 3
TABLE = "model_offset_sweep.csv"
COLUMNS = ["path", "sigma", "offset_mv", "bit_errors", "bits_compared", "true_margin_sd", "glitch_margin_sd"]


def steps(largest, step):
    count = int(round(largest / step))
    return [k * step for k in range(-count, count + 1)]


def margins(pulses):
    """true_margin_sd and glitch_margin_sd of a record, or empty where the window has none."""
    try:
        lines = run.window_lines(pulses, "sweep")
    except analysis.LinkError:
        return "", ""
    values = dict(line.replace("_sweep = ", " = ").split(" = ") for line in lines)
    return values.get("true_margin_sd", ""), values.get("glitch_margin_sd", "")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--largest-sigma", type=float, default=5.0)
    parser.add_argument("--step-sigma", type=float, default=1.0)
    args = parser.parse_args()
    try:
        _, _, figures, parameters, folder = blocks.at_corner()
        bits = stimulus.frame(DATA_BITS)
        compared = stimulus.data_slice(DATA_BITS)
        noise = run.noise_file(folder, "sweep", run.noise_points(bits))
        rows = []
        for path in ("lsb", "usb"):
            for sigma in steps(args.largest_sigma, args.step_sigma):
                if path == "usb" and sigma == 0:
                    rows.append(dict(rows[[r["sigma"] for r in rows].index(0.0)], path="usb"))
                    continue
                offset_mv = sigma * SIGMA_MV
                name = f"sweep_{path}_{sigma:+.2f}"
                events, stop = run.simulate(folder, name, parameters, figures, bits, 0.0, noise,
                                            path, offset_mv)
                errors, seen, _, _, pulses = run.record_figures(events, stop, bits, compared)
                true_sd, glitch_sd = margins(pulses)
                rows.append({"path": path, "sigma": sigma, "offset_mv": round(offset_mv, 3), "bit_errors": errors,
                             "bits_compared": seen, "true_margin_sd": true_sd, "glitch_margin_sd": glitch_sd})
                print(f"errors_{path}_{sigma:+.2f}_sigma = {errors}")
                Path(folder, f"model_{name}.events").unlink()
        with open(Path(folder) / TABLE, "w", newline="") as out:
            writer = csv.DictWriter(out, COLUMNS)
            writer.writeheader()
            writer.writerows(rows)
    except (SpiceError, WaveformError, measure.MeasureError, run.ModelError, analysis.LinkError,
            comparator.FitError) as error:
        print(f"offset sweep: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
