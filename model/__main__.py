"""Characterise the blocks at the corner, then run the model over 2000 PRBS bits with noise."""

import argparse
import sys

from link import analysis
from trim.measure import WaveformError
from trim.session import SpiceError

from . import blocks, measure, run

DATA_BITS = 2000
OFFSET_MV = 10.1

# name, carrier error in percent, offset difference of the pair in mV
RECORDS = [("low5", -5.0, 0.0), ("high5", 5.0, 0.0), ("low10", -10.0, 0.0), ("high10", 10.0, 0.0),
           ("offset_plus", 0.0, OFFSET_MV), ("offset_minus", 0.0, -OFFSET_MV)]
QUIET_RECORDS = [("quiet", 0.0, 0.0)]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--quiet", action="store_true",
                        help="one record at the nominal carrier without noise, to set beside the link without noise")
    args = parser.parse_args()
    records, noise_mv = (QUIET_RECORDS, 0.0) if args.quiet else (RECORDS, run.NOISE_MV)
    try:
        _, _, figures, parameters, folder = blocks.at_corner()
        compared = []
        windows = []
        for name, carrier_pct, lsb_offset_mv in records:
            events, stop = run.simulate(folder, name, parameters, figures["offset_mv"], DATA_BITS, carrier_pct,
                                        noise_mv, lsb_offset_mv)
            errors, seen, lag, _, pulses = run.record_figures(events, stop, DATA_BITS)
            print(f"errors_{name} = {errors}")
            print(f"bits_{name} = {seen}")
            print(f"latency_{name} = {lag}")
            if not lsb_offset_mv:
                compared.append(seen)
            try:
                windows += run.window_lines(pulses, name)
            except analysis.LinkError as error:
                print(f"model: no window for {name}: {error}", file=sys.stderr)
        # the fewest bits of a carrier record; the offset records have rows of their own
        print(f"bits = {min(compared)}")
        for line in windows:
            print(line)
    except (SpiceError, WaveformError, measure.MeasureError, run.ModelError, analysis.LinkError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
