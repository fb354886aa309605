#!/usr/bin/env python3
"""Plot the link's nodes around phase reversals from a run's link_waves.npz."""

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

TRACES = [
    ("pins", lambda w: 1e3 * (w["v(inp)"] - w["v(inn)"]), "mV"),
    ("low-pass out", lambda w: 1e3 * (w["v(xdut.lpp)"] - w["v(xdut.lpn)"]), "mV"),
    ("CARRIER", lambda w: w["v(xdut.carrier)"], "V"),
    ("USBD", lambda w: w["v(xdut.usbd)"], "V"),
    ("XOR", lambda w: w["v(xdut.xedge.xor)"], "V"),
    ("EDGE", lambda w: w["v(xdut.edge)"], "V"),
    ("BCLK", lambda w: w["v(bclk)"], "V"),
    ("DATA", lambda w: w["v(data)"], "V"),
]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waves", help="link_waves.npz from a run with --save")
    parser.add_argument("output", help="PNG to write")
    # bits 8 to 10 are preamble ones, three reversals; the first data bits (12 on) are zeros
    parser.add_argument("--bits", default="8,9,10", help="bit indices whose starts are plotted")
    parser.add_argument("--title", default="")
    args = parser.parse_args()

    waves = np.load(args.waves)
    time = waves["time"]
    bit_time, shift = float(waves["bit_time"]), float(waves["shift"])
    bits = [int(b) for b in args.bits.split(",")]
    start, stop = bits[0] * bit_time + shift - 0.2e-6, bits[-1] * bit_time + shift + 0.8e-6
    keep = (time >= start) & (time <= stop)

    figure, axes = plt.subplots(len(TRACES), 1, sharex=True, figsize=(9, 10))
    for axis, (name, trace, unit) in zip(axes, TRACES):
        axis.plot(1e6 * time[keep], trace(waves)[keep], linewidth=0.8)
        axis.set_ylabel(f"{name}\n({unit})", fontsize=8)
        axis.grid(True, linewidth=0.3)
        for bit in bits:
            axis.axvline(1e6 * (bit * bit_time + shift), color="grey", linewidth=0.5, linestyle="--")
    axes[-1].set_xlabel("time (us)")
    axes[0].set_title(args.title, fontsize=9)
    figure.tight_layout()
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.output, dpi=90)


if __name__ == "__main__":
    main()
