"""Characterise the blocks at the corner, then run the model over 2000 PRBS bits with the link's noise."""

import argparse
import sys

from link import analysis, stimulus
from trim.measure import WaveformError
from trim.session import SpiceError

from . import blocks, comparator, measure, run

DATA_BITS = 2000
# 3 sigma of the comparator pair's measured offset difference
OFFSET_MV = 10.1

# name, carrier error in percent, comparator that takes the offset, offset difference in mV
RECORDS = [("low5", -5.0, "lsb", 0.0), ("high5", 5.0, "lsb", 0.0), ("low10", -10.0, "lsb", 0.0),
           ("high10", 10.0, "lsb", 0.0),
           ("offset_lsb_plus", 0.0, "lsb", OFFSET_MV), ("offset_lsb_minus", 0.0, "lsb", -OFFSET_MV),
           ("offset_usb_plus", 0.0, "usb", OFFSET_MV), ("offset_usb_minus", 0.0, "usb", -OFFSET_MV)]
QUIET_RECORDS = [("quiet", 0.0, "lsb", 0.0)]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--quiet", action="store_true",
                        help="one record at the nominal carrier without noise, to set beside the link without noise")
    args = parser.parse_args()
    records, noise_mv = (QUIET_RECORDS, 0.0) if args.quiet else (RECORDS, run.NOISE_MV)
    try:
        _, _, figures, parameters, folder = blocks.at_corner()
        bits = stimulus.frame(DATA_BITS)
        compared = stimulus.data_slice(DATA_BITS)
        noise_files = {}
        carrier_bits = []
        windows = []
        for name, carrier_pct, offset_on, offset_mv in records:
            if noise_mv and carrier_pct not in noise_files:
                noise_files[carrier_pct] = run.noise_file(folder, f"carrier_{carrier_pct:+g}",
                                                          run.noise_points(bits, carrier_pct))
            events, stop = run.simulate(folder, name, parameters, figures, bits, carrier_pct,
                                        noise_files.get(carrier_pct), offset_on, offset_mv)
            errors, seen, lag, _, pulses = run.record_figures(events, stop, bits, compared)
            print(f"errors_{name} = {errors}")
            print(f"bits_{name} = {seen}")
            print(f"latency_{name} = {lag}")
            if not offset_mv:
                carrier_bits.append(seen)
            try:
                windows += run.window_lines(pulses, name)
            except analysis.LinkError as error:
                print(f"model: no window for {name}: {error}", file=sys.stderr)
        # the fewest bits of a carrier record; the offset records have rows of their own
        print(f"bits = {min(carrier_bits)}")
        for line in windows:
            print(line)
    except (SpiceError, WaveformError, measure.MeasureError, run.ModelError, analysis.LinkError,
            comparator.FitError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
