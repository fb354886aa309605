"""Trim at 1.2 V and 27 C, then report the delay at the run's supply and temperature."""

import argparse
import os
import sys

from . import search
from .measure import WaveformError
from .session import SpiceError


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--core", action="store_true", help="the usb_path core alone, as signoff's netlist gives it")
    args = parser.parse_args()
    try:
        header, netlist, folder = search.signoff_inputs()
        if args.core:
            bench = search.TrimBench(header, netlist, None, folder, search.core_deck)
        else:
            bench = search.TrimBench(header, netlist, search.logic_netlist(folder), folder)
        result = search.search(bench)
        for trial in result.trials:
            print(f"trial code {trial.code}: rise {trial.rise_ns:.2f} ns, fall {trial.fall_ns:.2f} ns")
        print(f"code = {result.code}")
        print(f"verify from code {search.far_code(result.code)}: rise {result.verify.rise_ns:.3f} ns, "
              f"fall {result.verify.fall_ns:.3f} ns")
        print(f"trial_ns = {result.trial.delay_ns:.3f}")
        print(f"verify_ns = {result.verify.delay_ns:.3f}")
        print(f"verify_difference_ns = {result.difference_ns:.3f}")
        print(f"cpu: {len(result.trials)} trials {result.cpu_s[0]:.1f} s, verify {result.cpu_s[1]:.1f} s")
        vdd = float(os.environ.get("SIGNOFF_VDD", search.TRIM_VDD))
        temp = float(os.environ.get("SIGNOFF_TEMP", search.TRIM_TEMP))
        final = result.verify
        if (vdd, temp) != (search.TRIM_VDD, search.TRIM_TEMP):
            final = bench.measure_at(result.code, vdd, temp)
        print(f"rise_ns = {final.rise_ns:.3f}")
        print(f"fall_ns = {final.fall_ns:.3f}")
        print(f"delay_ns = {final.delay_ns:.3f}")
    except (SpiceError, WaveformError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
