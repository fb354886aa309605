"""Power the macro up under the carrier's idle bits, release the logic's reset, and recover the preamble."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from trim import search
from trim.session import Session, SpiceError

from . import analysis, stimulus
from .__main__ import deck, header_vdd, transient

# the codes that the trim search picks at 1.2 V and 27 C (make link, the link rows at each corner)
CODES = {"tt": 15, "ss_cold": 22, "ff_hot": 7}

RAMP = 5e-6
# RST_N is released 0.5 us after VDD is up, as the system's power-on reset would
RESET_AT = 5.5e-6
IDLE_BITS = 7
TAIL_BITS = 1
# below this the cells drive nothing worth counting, so EDGE is read against VDD from here on
MIN_SUPPLY = 0.3
# comparators are counted over the last idle bits, after RST_N
TOGGLE_SPAN = 2e-6

PROBES = ["time", "v(vdd)", "v(bclk)", "v(data)", "v(xdut.edge)", "v(xdut.xedge.xor)", "v(xdut.carrier)",
          "v(xdut.usbd)"]


def frame():
    return [0] * IDLE_BITS + [1] * stimulus.PREAMBLE_BITS + [0] * TAIL_BITS


def supply_rises(time, wave, vdd):
    """Times the wave rises through half the present supply, once that is above MIN_SUPPLY.

    A wave already high when the supply reaches MIN_SUPPLY counts as a rise there."""
    time, (wave, vdd) = analysis.checked(time, wave, vdd)
    relative = np.where(vdd > MIN_SUPPLY, wave - vdd / 2, -1.0)
    return list(analysis.crossings(time, relative, 0.0, True))


def rises_between(time, wave, level, start, stop):
    rises = analysis.crossings(time, wave, level, True)
    return int(np.count_nonzero((rises >= start) & (rises < stop)))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--code", type=int, help="trim code; by default the one the search picks at the corner")
    args = parser.parse_args()
    try:
        header, netlist, folder = search.signoff_inputs()
        corner = os.environ.get("SIGNOFF_CORNER", "")
        code = args.code if args.code is not None else CODES.get(corner)
        if code is None:
            raise SpiceError(f"no fixed trim code for corner {corner or '(unset)'}: give --code")
        print(f"trim_code = {code}")
        logic = search.logic_netlist(folder)
        levels = search.levels_above(netlist)

        bits = frame()
        bit_time = stimulus.BIT_TIME
        stop = stimulus.stop_time(bits, bit_time)
        path = Path(folder) / "startup_deck.sp"
        path.write_text(deck(header, netlist, logic, code, bits, levels=levels, supply_ramp=RAMP, reset_at=RESET_AT))
        waves = transient(Session(Path(folder) / "startup_ngspice.log"), path, stop, PROBES)
        np.savez_compressed(Path(folder) / "startup_waves.npz", bits=bits, bit_time=bit_time, **waves)

        vdd = float(header_vdd(header))
        time = waves["time"]
        preamble = IDLE_BITS * bit_time
        edges = supply_rises(time, waves["v(xdut.edge)"], waves["v(vdd)"])
        print(f"edge_before_preamble = {sum(1 for t in edges if t < preamble)}")
        print(f"edge_after_reset = {sum(1 for t in edges if RESET_AT <= t < preamble)}")
        for t in edges:
            if t < RESET_AT:
                print(f"EDGE under reset at {t * 1e6:.3f} us, VDD {np.interp(t, time, waves['v(vdd)']):.2f} V")
        first = [t for t in edges if t >= preamble]
        print(f"first_edge_after_preamble_ns = {(first[0] - preamble) * 1e9:.1f}" if first
              else "first_edge_after_preamble_ns: none")

        # comparators at the carrier over the last idle bits
        expected = round(TOGGLE_SPAN * 2 / bit_time)
        for name, probe in (("carrier", "v(xdut.carrier)"), ("usbd", "v(xdut.usbd)")):
            count = rises_between(time, waves[probe], vdd / 2, preamble - TOGGLE_SPAN, preamble)
            print(f"{name}_idle_rises = {count}")
            print(f"{name}_cycles_missing = {abs(expected - count)}")

        # preamble through the logic, with BCLK read from its release on
        after = time >= RESET_AT
        errors, compared, _, received = analysis.recovered(
            time[after], waves["v(bclk)"][after], waves["v(data)"][after], vdd, bits, 0.0, bit_time,
            range(IDLE_BITS, IDLE_BITS + stimulus.PREAMBLE_BITS))
        print(f"preamble recovered: {received}")
        print(f"preamble_ones_missing = {errors}")

    except (SpiceError, analysis.LinkError) as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
