"""Trim the part at 1.2 V and 27 C, then run the link at the corner and count bit errors."""

import argparse
import sys
from pathlib import Path

import numpy as np

from trim import search
from trim.measure import WaveformError
from trim.session import SpiceError

from . import analysis, offset, sample, stimulus

ROOT = Path(__file__).resolve().parent.parent
LEVEL_SHARE = 0.5
TRUE_WINDOW = 450e-9
# power-up pulses of the first two idle bits are not glitches
SETTLED = 2e-6
PROBES = ["time", "v(bclk)", "v(data)", "v(xdut.edge)", "v(xdut.xedge.xor)", "v(xdut.carrier)"]
PLOT_PROBES = ["v(xdut.usbd)", "v(xdut.lpp)", "v(xdut.lpn)", "v(xdut.xusb.hpp)", "v(xdut.xusb.hpn)",
               "v(inp)", "v(inn)"]
NOISE_SEED = 20261
PWL_WARNING = "non-increasing PWL time points"


def deck(header, netlist, logic, code, bits, top=None, carrier=stimulus.CARRIER_HZ, shift=0.0, noise=None,
         levels=None, supply_ramp=None, reset_at=1e-6):
    """The link deck; levels, when given, replace the hand-written levels above the netlist.

    supply_ramp ramps VDD from 0 over that time, and reset_at is when RST_N is released."""
    levels = search.levels_above(netlist, top) if levels is None else levels
    includes = "\n".join(f".include {path}" for path in levels)
    bit_time = 2 / carrier
    sign = stimulus.pwl_text(stimulus.sign_pwl(bits, bit_time, shift=shift))
    trim = "\n".join(f"vt{i} nt{i} 0 {{vdd*{(code >> i) & 1}}}\nrt{i} nt{i} trim{i} 1k" for i in range(5))
    if noise:
        # A PWL source makes each noise sample a breakpoint, where ngspice cuts the step and
        # restarts at first order; as a function of time in a B source the same waveform costs
        # about a fifth less run time (doc/failures.rst).
        secondary = (f"bnoise s1 s2 v = pwl(time, {stimulus.pwl_text(noise, ', ')})\n"
                     f"rl2 s2 inp {stimulus.coil_ohm():.4f}")
    else:
        secondary = f"rl2 s1 inp {stimulus.coil_ohm():.4f}"
    supply = f"vsup vdd 0 pwl(0 0 {supply_ramp:g} {{vdd}})" if supply_ramp else "vsup vdd 0 {vdd}"
    return f"""* link at the corner
{header}
.include {netlist}
.include {logic}
{includes}

* Half the sign-off's reltol, as in the supply deck: at 1e-4 the agreement record at tt stopped
* with "timestep too small" as the LSB comparator's hysteresis stage regenerated (doc/failures.rst).
.option reltol=5e-5

{supply}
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
{secondary}

* pins behind 1 kOhm, 2 ns edges
vtest ntest 0 0
rtest ntest test 1k
vtin ntin 0 0
rtin ntin tin 1k
vrst nrst 0 pwl(0 0 {reset_at:g} 0 {reset_at + 2e-9:g} {{vdd}})
rrst nrst rst_n 1k
{trim}
ctout tout 0 50f
cbclk bclk 0 50f
cdata data 0 50f
.end
"""


def transient(session, path, stop, probes):
    """Load a link deck in the trim search's session and run it whole: {probe: vector}."""
    start = len(session.lines)
    session.load(path)
    session.command("save " + " ".join(p for p in probes if p != "time"))
    session.command(f"tran 1n {stop:g}")
    warned = [line for line in session.lines[start:] if PWL_WARNING in line]
    if warned:
        raise SpiceError(f"{len(warned)} warnings: {warned[0].strip()}")
    waves = {p: session.vector(p) for p in ["time"] + [p for p in probes if p != "time"]}
    if waves["time"][-1] < stop * (1 - 1e-6):
        raise SpiceError(f"the transient stopped at {waves['time'][-1] * 1e6:.3f} us of {stop * 1e6:.3f} us")
    return waves


def nanoseconds(value):
    return f"{value * 1e9:.2f}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--code", type=int, help="skip the search and use this trim code")
    parser.add_argument("--offset-mv", type=float, default=0.0,
                        help="difference of the comparator pair's input offsets, in mV, as a source in series "
                             "with the positive input of the comparator chosen by --offset-on: that comparator "
                             "sees its filter output (LPP or HPP) minus this")
    parser.add_argument("--offset-on", choices=sorted(offset.COMPARATORS), default="lsb",
                        help="comparator that takes the offset: lsb (low-pass, CARRIER) or usb (high-pass, "
                             "in the drawn core)")
    parser.add_argument("--carrier-pct", type=float, default=0.0,
                        help="carrier frequency error in percent, two carrier cycles a bit")
    parser.add_argument("--phase-deg", type=float, default=0.0,
                        help="transmitter's reversal this many carrier degrees after its zero crossing")
    parser.add_argument("--noise-mv", type=float, default=0.0,
                        help="rms white noise to 10 MHz in series with the coil at the pins, in mV")
    parser.add_argument("--seed", type=int, default=NOISE_SEED, help="noise seed")
    parser.add_argument("--data-bits", type=int, default=stimulus.DATA_BITS,
                        help="PRBS-7 data bits after the preamble")
    parser.add_argument("--first-data-bit", type=int, default=0,
                        help="start the data at this bit of the PRBS-7 sequence")
    parser.add_argument("--mismatch-sample", type=int,
                        help="draw the kit's mismatch as signoff does for this sample number, in a run "
                             "without samples, so that one sample of a study can be run alone")
    parser.add_argument("--save", action="store_true",
                        help="write the waveforms around the XOR to link_waves.npz in the run folder")
    parser.add_argument("--model", action="store_true",
                        help="then characterise the blocks at the corner and run the model on the same bits, noise, "
                             "offset and trim code, and compare the two edge by edge")
    args = parser.parse_args()
    if args.model and args.phase_deg:
        parser.error("the model's transmitter reverses at its zero crossing only: --model takes no --phase-deg")
    try:
        header, netlist, folder = search.signoff_inputs()
        if args.mismatch_sample is not None:
            header = sample.sample_header(header, args.mismatch_sample)
            print(f"mismatch: sample {args.mismatch_sample}")
        logic = search.logic_netlist(folder)
        bench = search.TrimBench(header, netlist, logic, folder)
        result = search.search(bench) if args.code is None else None
        code = result.code if result else args.code
        print(f"trim_code = {code}")

        bits = stimulus.frame(args.data_bits, args.first_data_bit)
        carrier = stimulus.CARRIER_HZ * (1 + args.carrier_pct / 100)
        bit_time = 2 / carrier
        shift = stimulus.reversal_shift(args.phase_deg, carrier)
        stop = stimulus.stop_time(bits, bit_time)
        levels = search.levels_above(netlist)
        original = netlist
        if args.offset_mv:
            netlist, levels = offset.write_copies(folder, netlist, levels, args.offset_mv, args.offset_on)
            print(f"offset: {args.offset_mv:g} mV on the {args.offset_on.upper()} comparator")
        noise = stimulus.noise_pwl(args.noise_mv * 1e-3, stop, args.seed) if args.noise_mv else None
        path = Path(folder) / "link_deck.sp"
        path.write_text(deck(header, netlist, logic, code, bits, None, carrier, shift, noise, levels))

        probes = PROBES + (PLOT_PROBES if args.save else [])
        if args.model:
            from model import agreement
            probes += [p for p in agreement.PROBES if p not in probes]
        waves = transient(bench.session, path, stop, probes)
        vdd = float(header_vdd(header))
        if args.save:
            np.savez_compressed(Path(folder) / "link_waves.npz", bit_time=bit_time, shift=shift, bits=bits, vdd=vdd,
                                data_bits=args.data_bits, **waves)
        time, bclk, data, edge, xor, carrier_wave = (waves[p] for p in PROBES)

        errors, compared, lag, received = analysis.recovered(
            time, bclk, data, vdd, bits, shift, bit_time, stimulus.data_slice(args.data_bits))
        reversals = [i * bit_time + shift for i, b in enumerate(bits) if b]
        level = vdd * LEVEL_SHARE
        pulses = analysis.classify(analysis.pulses(time, xor, level), analysis.pulses(time, edge, level),
                                   reversals, TRUE_WINDOW, SETTLED)
        sent = "".join(str(bits[i]) for i in stimulus.data_slice(args.data_bits))
        print(f"sent bits:      {sent}")
        print(f"recovered bits: {received}")
        print(f"latency: {lag} bits")
        print(f"bit_errors = {errors}")
        print(f"bits_compared = {compared}")
        report_window(pulses)
        rises = analysis.crossings(time, carrier_wave, level, True)
        falls = analysis.crossings(time, carrier_wave, level, False)
        report_groups(pulses, stimulus.reversal_signs(bits), rises, falls)
        if args.model:
            report_model(bench, code, result, header, original, folder, bits, args, noise, waves, vdd, stop, bit_time)
    except (SpiceError, WaveformError, analysis.LinkError, offset.OffsetError, sample.SampleError) as error:
        print(f"link: {error}", file=sys.stderr)
        return 1
    return 0


def report_model(bench, code, result, header, netlist, folder, bits, args, noise, waves, vdd, stop, bit_time):
    """The model on this run's own frame, noise, offset and code, and its agreement with the transistors.

    netlist is the run's own, without the offset source: the model puts the offset in itself."""
    from model import agreement, comparator, measure, run
    try:
        events, model_stop, errors, seen, received, _ = agreement.model_record(
            bench, code, header, netlist, folder, bits, stimulus.data_slice(args.data_bits),
            args.carrier_pct, noise, args.offset_on, args.offset_mv, result.verify if result else None, "link", "model_")
        print(f"model recovered bits: {received}")
        print(f"model_bit_errors = {errors}")
        print(f"model_bits_compared = {seen}")
        agreement.print_figures(agreement.compare(waves, vdd, events, min(stop, model_stop), bits, bit_time))
    except (measure.MeasureError, run.ModelError, comparator.FitError) as error:
        raise analysis.LinkError(f"model: {error}") from None


def report_window(pulses):
    """Both sides of the timing window, and their margins in ns and in standard deviations."""
    shortest = min(pulses.true)
    steady = max(pulses.steady, default=0.0)
    second = max(pulses.second, default=0.0)
    print(f"shortest_true_ns = {nanoseconds(shortest)}")
    print(f"widest_second_ns = {nanoseconds(second)}")
    print(f"widest_glitch_ns = {nanoseconds(steady)}")
    print(f"narrowest_edge_ns = {nanoseconds(min(pulses.edges, default=0.0))}")
    if not pulses.thresholds:
        raise analysis.LinkError("no EDGE rose inside a true XOR pulse, so the threshold is unknown")
    threshold, threshold_sd = analysis.spread(pulses.thresholds)
    print(f"threshold_ns = {nanoseconds(threshold)}")
    print(f"threshold_sd_ns = {nanoseconds(threshold_sd)}")
    print(f"true_margin_ns = {nanoseconds(shortest - threshold)}")
    print(f"glitch_margin_ns = {nanoseconds(threshold - steady)}")
    print(f"second_margin_ns = {nanoseconds(threshold - second)}")
    true_mean, true_sd = analysis.spread(pulses.true)
    print(f"true_mean_ns = {nanoseconds(true_mean)}")
    print(f"true_sd_ns = {nanoseconds(true_sd)}")
    print(f"true_margin_sd = {analysis.margin_sd(true_mean - threshold, true_sd):.2f}")
    if pulses.steady:
        glitch_mean, glitch_sd = analysis.spread(pulses.steady)
        print(f"glitch_mean_ns = {nanoseconds(glitch_mean)}")
        print(f"glitch_sd_ns = {nanoseconds(glitch_sd)}")
        print(f"glitch_margin_sd = {analysis.margin_sd(threshold - glitch_mean, glitch_sd):.2f}")
        print(f"glitch_count = {len(pulses.steady)}")
    if pulses.second:
        second_mean, second_sd = analysis.spread(pulses.second)
        print(f"second_mean_ns = {nanoseconds(second_mean)}")
        print(f"second_sd_ns = {nanoseconds(second_sd)}")


def report_groups(pulses, signs, carrier_rises, carrier_falls):
    """The window's figures split by polarity, with the whole set's threshold.

    An offset shortens the true pulse on reversals of one sign and widens the glitches at one
    CARRIER edge, so the whole set's figures can hide which side is short."""
    threshold, _ = analysis.spread(pulses.thresholds)
    for group, widths in analysis.true_by_sign(pulses, signs).items():
        print(f"{group}_reversals = {len(widths)}")
        if not widths:
            continue
        print(f"{group}_shortest_true_ns = {nanoseconds(min(widths))}")
        mean, sd = analysis.spread(widths)
        print(f"{group}_true_mean_ns = {nanoseconds(mean)}")
        print(f"{group}_true_sd_ns = {nanoseconds(sd)}")
        print(f"{group}_true_margin_sd = {analysis.margin_sd(mean - threshold, sd):.2f}")
    for group, widths in analysis.steady_by_edge(pulses, carrier_rises, carrier_falls).items():
        print(f"{group}_glitch_count = {len(widths)}")
        if not widths:
            continue
        print(f"{group}_widest_glitch_ns = {nanoseconds(max(widths))}")
        mean, sd = analysis.spread(widths)
        print(f"{group}_glitch_mean_ns = {nanoseconds(mean)}")
        print(f"{group}_glitch_sd_ns = {nanoseconds(sd)}")
        print(f"{group}_glitch_margin_sd = {analysis.margin_sd(threshold - mean, sd):.2f}")


def header_vdd(header):
    for line in header.splitlines():
        words = line.replace("=", " ").split()
        if len(words) == 3 and words[0].lower() == ".param" and words[1].lower() == "vdd":
            return words[2]
    raise SpiceError("the header sets no vdd")


if __name__ == "__main__":
    sys.exit(main())
