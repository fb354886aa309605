"""Trim the part at 1.2 V and 27 C, then run the link at the corner and count bit errors."""

import argparse
import sys
from pathlib import Path

from trim import search
from trim.measure import WaveformError
from trim.session import SpiceError

from . import analysis, stimulus

ROOT = Path(__file__).resolve().parent.parent
LEVEL_SHARE = 0.5
TRUE_WINDOW = 450e-9
# power-up pulses of the first two idle bits are not glitches
SETTLED = 2e-6
PROBES = ["time", "v(bclk)", "v(data)", "v(xdut.edge)", "v(xdut.xedge.xor)"]


def offset_copies(folder, offsets_mv):
    """Study copies of the top and usb_path with a series input offset on each comparator."""
    low, high = offsets_mv
    top = (ROOT / "circuits/demod.spice").read_text()
    core = (ROOT / "circuits/usb_path.spice").read_text()
    top = top.replace("xcmp LPP LPN CARRIER", f"voffset_low LPP LPPO {low}m\nxcmp LPPO LPN CARRIER")
    core = core.replace("xcmp HPP HPN USB", f"voffset_high HPP HPPO {high}m\nxcmp HPPO HPN USB")
    if "voffset_low" not in top or "voffset_high" not in core:
        raise SpiceError("comparator instances not found for the offset study")
    paths = Path(folder) / "demod_offset.spice", Path(folder) / "usb_path_offset.spice"
    paths[0].write_text(top)
    paths[1].write_text(core)
    return paths


def deck(header, netlist, logic, code, bits, top=None, core=None, carrier=stimulus.CARRIER_HZ):
    top = top or ROOT / "circuits/demod.spice"
    core = core or ROOT / "circuits/usb_path.spice"
    bit_time = 2 / carrier
    sign = " ".join(f"{t:.4e} {v:g}" for t, v in stimulus.sign_pwl(bits, bit_time))
    trim = "\n".join(f"vt{i} nt{i} 0 {{vdd*{(code >> i) & 1}}}\nrt{i} nt{i} trim{i} 1k" for i in range(5))
    return f"""* link at the corner
{header}
.include {netlist}
.include {logic}
.include {core}
.include {top}

vsup vdd 0 {{vdd}}
iref vdd iref {{iref}}
ciref iref 0 1p
xdut vdd 0 inp inn iref trim0 trim1 trim2 trim3 trim4 test tin tout rst_n bclk data demod

* BPSK source and coil pair
vsign sign 0 pwl({sign})
btx tx 0 v = {stimulus.source_peak():.6f} * sin(2*pi*{carrier:g}*time) * v(sign)
rsource tx p1 {stimulus.SOURCE_OHM:g}
rl1 p1 p2 {stimulus.coil_ohm():.4f}
l1 p2 0 {stimulus.COIL_H:g}
l2 s1 inn {stimulus.COIL_H:g}
k12 l1 l2 {stimulus.COUPLING:g}
rl2 s1 inp {stimulus.coil_ohm():.4f}

* pins behind 1 kOhm, 2 ns edges
vtest ntest 0 0
rtest ntest test 1k
vtin ntin 0 0
rtin ntin tin 1k
vrst nrst 0 pwl(0 0 1u 0 1.002u {{vdd}})
rrst nrst rst_n 1k
{trim}
ctout tout 0 50f
cbclk bclk 0 50f
cdata data 0 50f
.end
"""


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--code", type=int, help="skip the search and use this trim code")
    parser.add_argument("--offset-mv", help="study only: input offsets LOW,HIGH of the two comparators, in mV")
    parser.add_argument("--carrier-pct", type=float, default=0.0,
                        help="study only: carrier frequency error in percent, two carrier cycles a bit")
    args = parser.parse_args()
    try:
        header, netlist, folder = search.signoff_inputs()
        logic = search.logic_netlist()
        bench = search.TrimBench(header, netlist, logic, folder)
        if args.code is None:
            code = search.search(bench).code
        else:
            code = args.code
        print(f"trim_code = {code}")

        bits = stimulus.frame()
        path = Path(folder) / "link_deck.sp"
        copies = offset_copies(folder, [float(v) for v in args.offset_mv.split(",")]) if args.offset_mv else (None, None)
        carrier = stimulus.CARRIER_HZ * (1 + args.carrier_pct / 100)
        bit_time = 2 / carrier
        path.write_text(deck(header, netlist, logic, code, bits, *copies, carrier=carrier))
        session = bench.session
        session.load(path)
        session.command("save " + " ".join(p for p in PROBES if p != "time"))
        session.command(f"tran 1n {stimulus.stop_time(bits, bit_time):g}")
        time, bclk, data, edge, xor = (session.vector(p) for p in PROBES)

        vdd = float(header_vdd(header))
        errors, compared, lag, received = analysis.recovered(
            time, bclk, data, vdd, bits, 0.0, bit_time, stimulus.data_slice())
        reversals = [i * bit_time for i, b in enumerate(bits) if b]
        shortest, widest, narrowest = analysis.window_pulses(
            analysis.pulses(time, xor, vdd * LEVEL_SHARE), analysis.pulses(time, edge, vdd * LEVEL_SHARE),
            reversals, TRUE_WINDOW, SETTLED)
        sent = "".join(str(bits[i]) for i in stimulus.data_slice())
        print(f"sent bits:      {sent}")
        print(f"recovered bits: {received}")
        print(f"latency: {lag} bits")
        print(f"bit_errors = {errors}")
        print(f"bits_compared = {compared}")
        print(f"shortest_true_ns = {shortest * 1e9:.2f}")
        print(f"widest_glitch_ns = {widest * 1e9:.2f}")
        print(f"narrowest_edge_ns = {narrowest * 1e9:.2f}")
    except (SpiceError, WaveformError, analysis.LinkError) as error:
        print(f"link: {error}", file=sys.stderr)
        return 1
    return 0


def header_vdd(header):
    for line in header.splitlines():
        words = line.replace("=", " ").split()
        if len(words) == 3 and words[0].lower() == ".param" and words[1].lower() == "vdd":
            return words[2]
    raise SpiceError("the header sets no vdd")


if __name__ == "__main__":
    sys.exit(main())
