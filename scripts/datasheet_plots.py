#!/usr/bin/env python3
"""Delay sweeps for the datasheet, run through signoff, and the datasheet's plots."""

import argparse
import io
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from trim import search  # noqa: E402
from trim.measure import TARGET_NS, WaveformError  # noqa: E402
from trim.session import SpiceError  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:purple", "ff_hot": "tab:red"}
GRID_VDD = [1.08, 1.2, 1.32]
GRID_TEMP = [-20.0, 27.0, 85.0]
TRIM_TOLERANCE = 0.03
PVT_TOLERANCE = 0.15
DPI = 90
PALETTE_COLOURS = 128


class RecordError(ValueError):
    pass


def grid_name(vdd, temp):
    """Figure name of one grid point, e.g. delay_1v08_m20c_ns."""
    volts = f"{vdd:.2f}".replace(".", "v")
    degrees = f"m{-temp:.0f}" if temp < 0 else f"{temp:.0f}"
    return f"delay_{volts}_{degrees}c_ns"


def sweep_codes():
    header, netlist, folder = search.signoff_inputs()
    bench = search.TrimBench(header, netlist, None, folder, search.core_deck)
    for code in search.CODES:
        trial = bench.measure(code)
        print(f"rise_code{code:02d}_ns = {trial.rise_ns:.3f}")
        print(f"fall_code{code:02d}_ns = {trial.fall_ns:.3f}")
        print(f"delay_code{code:02d}_ns = {trial.delay_ns:.3f}")


def sweep_grid():
    header, netlist, folder = search.signoff_inputs()
    bench = search.TrimBench(header, netlist, search.logic_netlist(folder), folder)
    result = search.search(bench)
    print(f"code = {result.code}")
    for vdd in GRID_VDD:
        for temp in GRID_TEMP:
            if (vdd, temp) == (search.TRIM_VDD, search.TRIM_TEMP):
                trial = result.verify
            else:
                trial = bench.measure_at(result.code, vdd, temp)
            print(f"{grid_name(vdd, temp)} = {trial.delay_ns:.3f}")


# records

def read_figures(path, names):
    """The figures 'name = number' of a run's command.log; each name must appear once."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}") from None
    figures = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise RecordError(f"{path}: {name} printed {len(found)} times, once needed")
        try:
            value = float(found[0])
        except ValueError:
            raise RecordError(f"{path}: {name} = {found[0]} is not a number") from None
        if not math.isfinite(value):
            raise RecordError(f"{path}: {name} = {found[0]} is not finite")
        figures[name] = value
    return figures


def run_log(folder, bench, corner):
    return Path(folder) / "spec" / bench / corner / "command.log"


WINDOW_NAMES = ["trim_code", "bit_errors", "bits_compared", "shortest_true_ns", "true_mean_ns", "true_sd_ns",
                "threshold_ns", "widest_glitch_ns", "glitch_mean_ns", "glitch_sd_ns", "widest_second_ns",
                "narrowest_edge_ns"]
CODE_NAMES = [f"{kind}_code{code:02d}_ns" for code in search.CODES for kind in ("rise", "fall", "delay")]
GRID_NAMES = ["code"] + [grid_name(vdd, temp) for vdd in GRID_VDD for temp in GRID_TEMP]


# plots

def figure_and_axes(*args, **kwargs):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt.subplots(*args, **kwargs)


def palette_png(source, path):
    """Write a PNG as a palette image. Line plots need few colours, and this keeps them to a few tens of kB."""
    from PIL import Image

    with Image.open(source) as image:
        reduced = image.convert("RGB").quantize(colors=PALETTE_COLOURS, method=Image.Quantize.FASTOCTREE)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    reduced.save(path, optimize=True)


def save(figure, path):
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    buffer.seek(0)
    palette_png(buffer, path)


def plot_codes(delay_folder, path):
    figure, axis = figure_and_axes(figsize=(6.4, 3.8))
    codes = list(search.CODES)
    for corner in CORNERS:
        delays = read_figures(run_log(delay_folder, "delay_code_sweep", corner), CODE_NAMES)
        picked = int(read_figures(run_log(delay_folder, "delay_grid", corner), ["code"])["code"])
        for edge, style in (("rise", "-"), ("fall", "--")):
            axis.plot(codes, [delays[f"{edge}_code{code:02d}_ns"] for code in codes], style, marker=".",
                      markersize=3, linewidth=1, color=COLOURS[corner], label=f"{corner}, {edge}")
        axis.plot([picked], [delays[f"delay_code{picked:02d}_ns"]], marker="o", markerfacecolor="none",
                  markersize=9, color=COLOURS[corner])
    axis.axhspan(TARGET_NS * (1 - TRIM_TOLERANCE), TARGET_NS * (1 + TRIM_TOLERANCE), color="0.85",
                 label="125 ns +-3%")
    axis.set_xlabel("TRIM[4:0]")
    axis.set_ylabel("delay (ns)")
    axis.set_xlim(-0.5, 31.5)
    axis.set_xticks(range(0, 32, 4))
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, ncol=2)
    axis.set_title("delay per code, extracted usb_path in test mode, 1.2 V, 27 C (circle: picked code)",
                   fontsize=8)
    save(figure, path)


def plot_grid(delay_folder, path):
    figure, axes = figure_and_axes(1, len(CORNERS), sharey=True, figsize=(7.5, 3.2))
    for axis, corner in zip(axes, CORNERS):
        figures = read_figures(run_log(delay_folder, "delay_grid", corner), GRID_NAMES)
        for vdd, style in zip(GRID_VDD, ["v-", "o-", "^-"]):
            axis.plot(GRID_TEMP, [figures[grid_name(vdd, temp)] for temp in GRID_TEMP], style,
                      markersize=4, label=f"{vdd:.2f} V")
        for bound in (1 - PVT_TOLERANCE, 1 + PVT_TOLERANCE):
            axis.axhline(TARGET_NS * bound, color="black", linewidth=0.8, linestyle="--")
        axis.axhline(TARGET_NS, color="0.6", linewidth=0.5)
        axis.set_title(f"{corner}, code {figures['code']:.0f}", fontsize=9)
        axis.set_xlabel("temperature (C)")
        axis.set_xticks(GRID_TEMP)
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("trimmed delay (ns)")
    axes[0].set_ylim(100, 150)
    axes[-1].legend(fontsize=7, loc="upper right")
    save(figure, path)


def plot_window(link_folder, path):
    figure, axis = figure_and_axes(figsize=(6.4, 4.4))
    labels = []
    for place, corner in enumerate(CORNERS):
        run = read_figures(run_log(link_folder, "link_waves", corner), WINDOW_NAMES)
        labels.append(f"{corner}, code {run['trim_code']:.0f}")
        left, right = place - 0.3, place + 0.3
        threshold = run["threshold_ns"]
        axis.fill_between([left, right], threshold, run["shortest_true_ns"], color="tab:green", alpha=0.25,
                          linewidth=0)
        axis.fill_between([left, right], run["widest_glitch_ns"], threshold, color="tab:orange", alpha=0.25,
                          linewidth=0)
        axis.hlines(threshold, left, right, color="black", linewidth=1.5)
        axis.errorbar(place - 0.12, run["true_mean_ns"], yerr=run["true_sd_ns"], fmt="s", color="tab:green",
                      markersize=4, capsize=3)
        axis.errorbar(place + 0.12, run["glitch_mean_ns"], yerr=run["glitch_sd_ns"], fmt="s",
                      color="tab:orange", markersize=4, capsize=3)
        axis.plot(place, run["widest_second_ns"], "x", color="tab:grey", markersize=7)
        axis.annotate(f"{run['shortest_true_ns'] - threshold:.1f}", (right, (threshold + run["shortest_true_ns"]) / 2),
                      fontsize=7, va="center")
        axis.annotate(f"{threshold - run['widest_glitch_ns']:.1f}", (right, (threshold + run["widest_glitch_ns"]) / 2),
                      fontsize=7, va="center")
    axis.plot([], [], "s", color="tab:green", label="true pulse mean, sd (green band up to the shortest)")
    axis.plot([], [], "s", color="tab:orange", label="steady glitch mean, sd (orange band down to the widest)")
    axis.plot([], [], "-", color="black", label="threshold seen in the run")
    axis.plot([], [], "x", color="tab:grey", label="widest second pulse (merged by the logic)")
    axis.set_xticks(range(len(CORNERS)))
    axis.set_xticklabels(labels)
    axis.set_xlim(-0.5, len(CORNERS) - 0.3)
    axis.set_ylim(0, 90)
    axis.set_ylabel("XOR pulse width (ns)")
    axis.grid(True, axis="y", linewidth=0.3)
    axis.legend(fontsize=7, loc="upper center", bbox_to_anchor=(0.5, -0.1), ncol=2, frameon=False)
    axis.set_title("timing window, link at 50 mV, extracted usb_path (numbers: margins in ns)", fontsize=8)
    save(figure, path)


def plot(args):
    out = Path(args.out)
    with_link = args.link is not None
    if with_link != (args.reversal is not None):
        raise RecordError("--link and --reversal go together; leave both out for the delay plots alone")

    # every record is read before any PNG is written, so that a bad run leaves doc/ as it was
    for corner in CORNERS:
        if with_link:
            read_figures(run_log(args.link, "link_waves", corner), WINDOW_NAMES)
        read_figures(run_log(args.delay, "delay_code_sweep", corner), CODE_NAMES)
        read_figures(run_log(args.delay, "delay_grid", corner), GRID_NAMES)
    if with_link and not Path(args.reversal).is_file():
        raise RecordError(f"{args.reversal} is missing: run scripts/plot_reversal.py first")
    if with_link:
        palette_png(args.reversal, out / "datasheet_reversal.png")
    plot_codes(args.delay, out / "datasheet_delay_codes.png")
    plot_grid(args.delay, out / "datasheet_delay_pvt.png")
    if with_link:
        plot_window(args.link, out / "datasheet_window.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("sweep-codes", help="every trim code on the core alone (a signoff command bench)")
    commands.add_parser("sweep-grid", help="trim, then the picked code over supply and temperature (a signoff command bench)")
    plotting = commands.add_parser("plot", help="write the PNGs from the runs' logs")
    plotting.add_argument("--link", help="run folder of link_waves at tt, ss_cold and ff_hot")
    plotting.add_argument("--delay", required=True, help="run folder of delay_code_sweep and delay_grid")
    plotting.add_argument("--reversal", help="PNG from scripts/plot_reversal.py, kept as a palette PNG")
    plotting.add_argument("--out", required=True, help="folder for the PNGs")
    args = parser.parse_args()
    try:
        if args.command == "sweep-codes":
            sweep_codes()
        elif args.command == "sweep-grid":
            sweep_grid()
        else:
            plot(args)
    except (SpiceError, WaveformError, RecordError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
