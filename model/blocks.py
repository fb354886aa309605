"""Characterisation of the blocks at the run's corner, in the trim search's ngspice session."""

import math
import os
from pathlib import Path
from time import process_time

import numpy as np

from link import analysis, stimulus
from trim import search

from . import comparator, measure, probe, run

CARRIER_HZ = stimulus.CARRIER_HZ
RAMP_MV_NS = 0.44
RAMP_SIDE_V = 32e-3
# slow ramps of the comparator deck: 24 mV over 8 us
SLOW_MV_NS = 24.0 / 8000.0

# Excursions of the comparator's input past a trip level: from 3 mV short of it, a half-sine
# of half a carrier period that peaks this far past it, then back. Each is led by a reset
# past the other trip level, so every case starts in the same state.
EXCURSION_PEAKS_MV = [0.3, 0.5, 1.0, 2.0]
EXCURSION_REST_MV = 3.0
EXCURSION_RESET_MV = 8.0
EXCURSION_NS = 250.0
EXCURSION_POINTS = 50
EXCURSION_EDGE_NS = 20.0
EXCURSION_RESET_NS = 80.0
EXCURSION_SETTLE_NS = 150.0
EXCURSION_HOLD_NS = 130.0
# After each set of excursions, the input turns as after a reversal: from 28 mV on one side to
# 50 mV on the other in 15 ns, then back through the trip level at 0.55 mV/ns.
TURN_FROM_MV = 28.0
TURN_TO_MV = 50.0
TURN_EDGE_NS = 15.0
TURN_SLOPE_MV_NS = 0.55
TURN_END_MV = 20.0
# The comparator deck's slow ramps end here; the simulator may take steps of up to 5 ns over
# them, since nothing answers fast there, and 0.5 ns over the rest.
SLOW_END_NS = 18500.0
# the USBD edge that follows a USB edge comes this soon
USBD_SPAN = 300e-9

# The delay line's delay depends on the time since the last USB edge: it grows by a couple of
# ns when the edge follows the last one by about one delay, and falls when it follows sooner.
# It is measured in a running line: the comparator's input steps every 250 ns (the carrier's
# half period), and at each gap of LINE_GAPS_NS an edge comes that long after the last, twice,
# so that both directions are taken, each followed by two edges at 250 ns.
LINE_GAPS_NS = run.LINE_GAPS_NS
LINE_PERIOD_NS = 250.0
LINE_WARM_EDGES = 8
LINE_SETTLE_EDGES = 2
LINE_STEP_MV = 30.0

# An XOR pulse that follows another soon is passed a little earlier. It is measured on a pulse
# as long as a true one, followed at two gaps by one well past the threshold.
HISTORY_FIRST_NS = 78.0
HISTORY_SECOND_NS = 60.0
HISTORY_GAPS_NS = (64.0, 200.0)
HISTORY_SPACING_NS = 1500.0

# The macro's logic does not load CARRIER or EDGE (the co-simulation bridges have no input
# capacitance), so a stub of resistors takes its place and the analysis needs no d_cosim.
LOGIC_STUB = """.subckt demod_logic CARRIER EDGE RST_N BCLK DATA VDD VSS
rbclk BCLK VSS 1meg
rdata DATA VSS 1meg
.ends demod_logic"""


def trim_pins(code):
    return "\n".join(f"vt{i} nt{i} 0 {{vdd*{(code >> i) & 1}}}\nrt{i} nt{i} trim{i} 1k" for i in range(5))


def filters_deck(header, netlist, code):
    includes = "\n".join(f".include {path}" for path in search.levels_above(netlist))
    return f"""* model characterisation: both filters at the carrier, in the macro
{header}
.include {netlist}
{includes}
{LOGIC_STUB}

vsup vdd 0 {{vdd}}
iref vdd iref {{iref}}
ciref iref 0 1p
xdut vdd 0 inp inn iref trim0 trim1 trim2 trim3 trim4 test tin tout rst_n bclk data demod

* floating drive through the receive coil's inductance and resistance
vac ns inn dc 0 ac 1
lsec ns nl {stimulus.COIL_H:g}
rsec nl inp {stimulus.coil_ohm():.4f}

* pins behind 1 kOhm
vtest ntest 0 0
rtest ntest test 1k
vtin ntin 0 0
rtin ntin tin 1k
vrst nrst 0 0
rrst nrst rst_n 1k
{trim_pins(code)}
ctout tout 0 50f
cbclk bclk 0 50f
cdata data 0 50f
.end
"""


def deck_points():
    """The comparator deck's differential input (ns, mV): a slow ramp each way for the trip
    points, then the 0.44 mV/ns ramps and the steps to +-30 mV."""
    ramp = 2 * RAMP_SIDE_V * 1e3 / RAMP_MV_NS
    return [(0.0, -32.0), (1000.0, -32.0), (1500.0, -12.0), (9500.0, 12.0), (10000.0, 12.0), (18000.0, -12.0),
            (18500.0, -32.0), (19000.0, -32.0), (19000.0 + ramp, 32.0), (19600.0, 32.0), (19600.0 + ramp, -32.0),
            (20200.0, -32.0), (20200.1, 30.0), (20600.0, 30.0), (20600.1, -30.0), (21000.0, -30.0)]


def input_sources(points, positive, negative, vcm=0.3):
    """Sources of a differential input about vcm, each behind 10 kOhm."""
    high = " ".join(f"{t * 1e-9:.9g} {vcm + d * 0.5e-3:.7f}" for t, d in points)
    low = " ".join(f"{t * 1e-9:.9g} {vcm - d * 0.5e-3:.7f}" for t, d in points)
    return f"""vinp inps 0 pwl({high})
vinn inns 0 pwl({low})
rinp inps {positive} 10k
rinn inns {negative} 10k"""


def cell_deck(header, netlist, points):
    """The comparator cell alone, through 10 kOhm and into the next stage's load."""
    return f"""* model characterisation: the comparator cell
{header}
.include {netlist}

vdd vdd 0 {{vdd}}
vddc vddc 0 {{vdd}}
iref vdd biasn {{0.5*iref}}
xmd biasn biasn 0 0 sg13_lv_nmos w=2u l=8u as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6
xmm ib biasn 0 0 sg13_lv_nmos w=2u l=8u as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6
cib ib 0 20f

{input_sources(points, "inp", "inn")}
xdut inp inn out ib vddc 0 comparator

* next stage
cout out 0 30f
xlp outb out vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
xln outb out 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6
.end
"""


def core_deck(header, netlist, levels, code, points):
    """The drawn core's own comparator in place, its inputs moved off the high-pass filter
    (model/probe.py), driving its delay line at the picked code in normal mode."""
    includes = "\n".join(f".include {path}" for path in levels)
    return f"""* model characterisation: the USB comparator in usb_path, with its delay line
{header}
.include {netlist}
{includes}

vsup vdd 0 {{vdd}}
iref vdd iref {{iref}}
ciref iref 0 1p
xbias iref inp inn vcm ibl ibu ibd vdd 0 bias
rcoil inp inn 25
xusb inp inn vcm ibu ibd test tin trim0 trim1 trim2 trim3 trim4 usbd tout ios vdd 0 cmpp cmpn usb usb_path
cusbd usbd 0 20f
ctout tout 0 50f
cibl ibl 0 20f
xedge 0 0 ios vdd edge vdd 0 edge_detect
cedge edge 0 20f
xibl ibl ibl vdd vdd sg13_lv_pmos w=2u l=2u as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6

vtest ntest 0 0
rtest ntest test 1k
vtin ntin 0 0
rtin ntin tin 1k
{trim_pins(code)}

{input_sources(points, "cmpp", "cmpn")}
.end
"""


def line_steps():
    """Input points (ns, mV) of the running line, and the times of the steps whose USB edges
    are measured at each gap."""
    points, level, now = [(0.0, -LINE_STEP_MV)], -LINE_STEP_MV, 300.0
    tests = {gap: [] for gap in LINE_GAPS_NS}

    def step(at):
        nonlocal level
        points.extend([(at, level), (at + 0.1, -level)])
        level = -level

    for _ in range(LINE_WARM_EDGES):
        step(now)
        now += LINE_PERIOD_NS
    now -= LINE_PERIOD_NS
    for gap in LINE_GAPS_NS:
        for _ in range(2):
            now += gap
            step(now)
            tests[gap].append(now)
            for _ in range(LINE_SETTLE_EDGES):
                now += LINE_PERIOD_NS
                step(now)
    points.append((now + 300.0, level))
    return points, tests


def excursion_segments(trip_up_mv, trip_down_mv):
    """Differential input points (ns, mV) and the cases, rising excursions first."""
    points, cases, now = [(0.0, trip_down_mv - EXCURSION_RESET_MV)], [], 0.0
    for rising in (True, False):
        sign = 1.0 if rising else -1.0
        trip, other = (trip_up_mv, trip_down_mv) if rising else (trip_down_mv, trip_up_mv)
        rest = trip - sign * EXCURSION_REST_MV
        for peak in EXCURSION_PEAKS_MV:
            now += EXCURSION_EDGE_NS
            points.append((now, other - sign * EXCURSION_RESET_MV))
            now += EXCURSION_RESET_NS
            points.append((now, other - sign * EXCURSION_RESET_MV))
            now += EXCURSION_EDGE_NS
            points.append((now, rest))
            now += EXCURSION_SETTLE_NS
            points.append((now, rest))
            start = now
            for k in range(1, EXCURSION_POINTS + 1):
                share = k / EXCURSION_POINTS
                height = (EXCURSION_REST_MV + peak) * math.sin(math.pi * share)
                points.append((start + share * EXCURSION_NS, rest + sign * height))
            now = start + EXCURSION_NS + EXCURSION_HOLD_NS
            points.append((now, rest))
            name = f"{'rise' if rising else 'fall'} {'+' if rising else '-'}{peak:g} mV"
            cases.append((name, rising, start, now))
        now += EXCURSION_EDGE_NS
        points.append((now, sign * TURN_FROM_MV))
        now += EXCURSION_RESET_NS + EXCURSION_SETTLE_NS
        points.append((now, sign * TURN_FROM_MV))
        now += TURN_EDGE_NS
        points.append((now, -sign * TURN_TO_MV))
        now += TURN_EDGE_NS
        points.append((now, -sign * TURN_TO_MV))
        start = now
        now += (TURN_TO_MV + TURN_END_MV) / TURN_SLOPE_MV_NS
        points.append((now, sign * TURN_END_MV))
        now += EXCURSION_HOLD_NS
        points.append((now, sign * TURN_END_MV))
        cases.append((f"{'rise' if rising else 'fall'} after a turn", rising, start, now))
    return points, cases


def pulse_source(pulses):
    if pulses is None:
        return "vb nb 0 pulse(0 {vdd} 50n 2n 2n {wns*1e-9-2e-9} 10u)"
    points = [(0.0, 0)]
    for start, width in pulses:
        points += [(start, 0), (start + 2.0, 1), (start + width, 1), (start + width + 2.0, 0)]
    return "vb nb 0 pwl(" + " ".join(f"{t:g}n {{vdd*{level}}}" for t, level in points) + ")"


def deglitch_deck(header, netlist, code, pulses=None):
    """The edge detector fed by the drawn core's own IOS at the picked code, with one XOR pulse
    of wns ns on B while A stays low, or the pulses (start, width in ns) given."""
    includes = "\n".join(f".include {path}" for path in search.levels_above(netlist)[:-1])
    return f"""* model characterisation: deglitch threshold, EDGE delay and hold
{header}
.include {netlist}
{includes}
.param wns=50

vsup vdd 0 {{vdd}}
iref vdd iref {{iref}}
ciref iref 0 1p
xbias iref inp inn vcm ibl ibu ibd vdd 0 bias
rcoil inp inn 25
xusb inp inn vcm ibu ibd test tin trim0 trim1 trim2 trim3 trim4 usbd tout ios vdd 0 usb_path
cw_ios ios 0 20f
cusbd usbd 0 20f
ctout tout 0 50f
cibl ibl 0 20f
xibl ibl ibl vdd vdd sg13_lv_pmos w=2u l=2u as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6

vtest ntest 0 0
rtest ntest test 1k
vtin ntin 0 0
rtin ntin tin 1k
{trim_pins(code)}

* XOR inputs behind 1 kOhm with 2 ns edges
va na 0 0
ra na a 1k
{pulse_source(pulses)}
rb nb b 1k
xedge a b ios vdd edge vdd 0 edge_detect
cedge edge 0 20f
.end
"""


class Blocks:
    """Runs the characterisation decks in the session of a TrimBench."""

    def __init__(self, bench, header_text, netlist, code, folder):
        self.session = bench.session
        self.header_text, self.netlist, self.code = header_text, netlist, code
        self.folder = Path(folder)
        self.vdd = float(os.environ.get("SIGNOFF_VDD", search.TRIM_VDD))

    def load(self, name, text):
        path = self.folder / name
        path.write_text(text)
        self.session.load(path)

    def vectors(self, *names):
        return [self.session.vector(name) for name in names]

    def filters(self):
        self.load("model_filters.sp", filters_deck(self.header_text, self.netlist, self.code))
        self.session.command(f"ac lin 1 {CARRIER_HZ:g} {CARRIER_HZ:g}")
        pins = "(v(inp) - v(inn))"
        self.session.command(f"let lp = (v(xdut.lpp) - v(xdut.lpn)) / {pins}")
        self.session.command(f"let hp = (v(xdut.xusb.hpp) - v(xdut.xusb.hpn)) / {pins}")
        for name in ("lp", "hp"):
            self.session.command(f"let {name}_re = real({name})")
            self.session.command(f"let {name}_im = imag({name})")
        lp_re, lp_im, hp_re, hp_im = (float(v[0]) for v in self.vectors("lp_re", "lp_im", "hp_re", "hp_im"))
        self.session.command("destroy all")
        lp_tau, lp_gain = measure.lowpass_fit(complex(lp_re, lp_im), CARRIER_HZ)
        hp_tau, hp_gain = measure.highpass_fit(complex(hp_re, hp_im), CARRIER_HZ)
        return {"lp_tau_ns": lp_tau * 1e9, "lp_gain": lp_gain, "hp_tau_ns": hp_tau * 1e9, "hp_gain": hp_gain}

    def transient(self, name, text, probes, stop_ns, largest_ns=0.5):
        """{probe: vector} of one transient, time included."""
        self.load(name, text)
        self.session.command("save " + " ".join(probes))
        self.session.command(f"tran 0.05n {stop_ns * 1e-9:.6g} 0 {largest_ns:g}n")
        waves = dict(zip(["time"] + probes, self.vectors("time", *probes)))
        self.session.command("destroy all")
        return waves

    def deck_transient(self, name, deck, probes):
        """The comparator deck as two transients, the slow ramps with long steps and the rest
        from rest at the same input, joined into one record on the deck's time."""
        points = deck_points()
        slow = [p for p in points if p[0] <= SLOW_END_NS]
        fast = [(0.0, slow[-1][1])] + [(t - SLOW_END_NS, v) for t, v in points if t > SLOW_END_NS]
        first = self.transient(f"{name}_slow.sp", deck(slow), probes, slow[-1][0], 5.0)
        second = self.transient(f"{name}_fast.sp", deck(fast), probes, fast[-1][0])
        keep = first["time"] < SLOW_END_NS * 1e-9 - 1e-12
        joined = {}
        for probe in first:
            shift = SLOW_END_NS * 1e-9 if probe == "time" else 0.0
            joined[probe] = np.concatenate([first[probe][keep], second[probe] + shift])
        return joined

    def comparator(self, prefix, deck, inputs, output, more=()):
        """Trip points, ramp and step answers and excursions of one comparator, its law fitted
        to them, and the model's comparator rerun on the same inputs. deck(points) is the deck
        text, inputs its two input nodes, output its output node and more other probes to keep.
        Returns the figures, each name with the prefix, and both runs' waveforms."""
        probes = [f"v({inputs[0]})", f"v({inputs[1]})", f"v({output})"]
        half = self.vdd / 2
        deck_run = self.deck_transient(f"model_{prefix}comparator", deck, probes + list(more))
        time, inp, inn, out = (deck_run[probe] for probe in ["time"] + probes)
        diff = inp - inn
        up, down = measure.trip_levels(time, diff, out, half, (1e-6, 10e-6), (10e-6, 18.5e-6))
        hysteresis, offset = measure.hysteresis_offset(up, down)
        figures = {"hysteresis_mv": hysteresis * 1e3, "offset_mv": offset * 1e3}
        spans = {"ramp_rise_ns": (up, True, (19e-6, 19.6e-6)), "ramp_fall_ns": (down, False, (19.6e-6, 20.2e-6)),
                 "step_rise_ns": (up, True, (20.2e-6, 20.6e-6)), "step_fall_ns": (down, False, (20.6e-6, 21e-6))}
        for name, (trip, rising, span) in spans.items():
            figures[name] = 1e9 * measure.answer(time, diff, out, trip, half, rising, span)

        # the transistors' output times that the law is fitted to
        events = {}
        windows = {"slow_rise": (True, (1e-6, 10e-6)), "slow_fall": (False, (10e-6, 18.5e-6)),
                   "ramp_rise": (True, (19e-6, 19.6e-6)), "ramp_fall": (False, (19.6e-6, 20.2e-6)),
                   "step_rise": (True, (20.2e-6, 20.6e-6)), "step_fall": (False, (20.6e-6, 21e-6))}
        for name, (rising, (start, stop)) in windows.items():
            output_ns = measure.first_crossing(time, out, half, rising, start, stop) * 1e9
            if name.startswith("slow"):
                start, stop = output_ns * 1e-9 - 1.5e-6, output_ns * 1e-9 + 1.5e-6
            events[name] = comparator.Event(name, rising, start * 1e9, stop * 1e9, output_ns, SLOW_MV_NS)
        deck_ns, deck_mv = time * 1e9, diff * 1e3

        points, windows = excursion_segments(up * 1e3, down * 1e3)
        excursion_run = self.transient(f"model_{prefix}excursions.sp", deck(points), probes + list(more),
                                       points[-1][0])
        time, inp, inn, out = (excursion_run[probe] for probe in ["time"] + probes)
        excursion_ns, excursion_mv = time * 1e9, (inp - inn) * 1e3
        cases = [comparator.Case(name, rising, start, stop,
                                 measure.crossing_or_none(time, out, half, rising, start * 1e-9, stop * 1e-9))
                 for name, rising, start, stop in windows]

        law, _ = comparator.best_fit(deck_ns, deck_mv, events, (up * 1e3, down * 1e3), excursion_ns, excursion_mv,
                                     cases)
        figures.update({"start_hysteresis_mv": law.hysteresis, "start_offset_mv": law.offset,
                        "rise_charge_mv_ns": law.rise_charge, "fall_charge_mv_ns": law.fall_charge,
                        "leak_ns": law.leak, "floor_mv_ns": law.floor, "latch_rise_ns": law.latch_rise,
                        "latch_fall_ns": law.latch_fall})

        # the model's own comparator on both recorded inputs, against the transistors
        deck_edges = comparator.bench_outputs(self.folder, f"{prefix}deck", law, deck_ns, deck_mv)
        excursion_edges = comparator.bench_outputs(self.folder, f"{prefix}excursions", law, excursion_ns,
                                                   excursion_mv)
        figures.update(comparator.agreement(events, deck_edges, cases, excursion_edges, prefix))
        return {prefix + name: value for name, value in figures.items()}, (deck_run, excursion_run)

    def lsb_comparator(self):
        figures, _ = self.comparator("lsb_", lambda points: cell_deck(self.header_text, self.netlist, points),
                                     ("inp", "inn"), "out")
        return figures

    def usb_comparator(self):
        """The drawn comparator in place, and the delay from its output to USBD in normal mode
        against the time since the last USB edge, which the model takes in place of the
        test-mode delay."""
        netlist, levels = probe.write_copies(self.folder, self.netlist, search.levels_above(self.netlist)[:-1])

        def deck(points):
            return core_deck(self.header_text, netlist, levels, self.code, points)

        figures, _ = self.comparator("usb_", deck, ("cmpp", "cmpn"), "usb")
        points, tests = line_steps()
        line = self.transient("model_usb_line.sp", deck(points), ["v(usb)", "v(usbd)"], points[-1][0])
        half = self.vdd / 2
        edges = measure.usb_delays(line["time"], line["v(usb)"], line["v(usbd)"], half, USBD_SPAN, times=True)
        warm = (300.0 + (LINE_WARM_EDGES // 2) * LINE_PERIOD_NS) * 1e-9
        for rising, edge in ((True, "rise"), (False, "fall")):
            for gap in LINE_GAPS_NS:
                if gap == LINE_PERIOD_NS:
                    found = [delay for when, g, up, delay in edges
                             if up == rising and when > warm and abs(g * 1e9 - gap) < 5.0]
                else:
                    found = [delay for when, g, up, delay in edges if up == rising
                             and any(0 < when * 1e9 - step < 40.0 for step in tests[gap])]
                if not found:
                    raise measure.MeasureError(f"no USBD {edge} {gap:g} ns after the last USB edge")
                figures[f"usbd_{edge}_after_{gap:g}ns"] = 1e9 * float(np.mean(found))
            figures[f"usbd_delay_{edge}_ns"] = figures[f"usbd_{edge}_after_{LINE_PERIOD_NS:g}ns"]
        return figures

    def deglitch(self):
        self.load("model_deglitch.sp", deglitch_deck(self.header_text, self.netlist, self.code))
        self.session.command("save v(b) v(xedge.xor) v(edge)")
        half = self.vdd / 2
        edges = {}

        def trial(width):
            self.session.command(f"alterparam wns={width * 1e9:.4f}")
            self.session.command("reset")
            # steps up to 0.5 ns read the threshold within 0.01 ns of 0.1 ns steps, in 40% of the time
            self.session.command(f"tran 0.5n {50e-9 + width + 150e-9:.6g}")
            time, xor, edge = self.vectors("time", "v(xedge.xor)", "v(edge)")
            self.session.command("destroy all")
            xor_rise, xor_fall, edge_pulse = measure.pulse_edges(time, xor, edge, half)
            if edge_pulse:
                edges[xor_fall - xor_rise] = (edge_pulse[0] - xor_rise, edge_pulse[1] - xor_fall,
                                              edge_pulse[1] - edge_pulse[0])
            return xor_fall - xor_rise, edge_pulse is not None

        threshold, trials = measure.threshold_search(trial, 20e-9, 90e-9, 0.2e-9)
        wide = edges[max(edges)]
        narrowest = min(width for _, _, width in edges.values())
        figures = {"threshold_ns": threshold * 1e9, "edge_delay_ns": wide[0] * 1e9, "edge_hold_ns": wide[1] * 1e9,
                   "narrowest_edge_ns": narrowest * 1e9, "deglitch_trials": len(trials)}

        # both pairs in one transient, the second long after the first
        pulses, seconds, start = [], [], 50.0
        for gap in HISTORY_GAPS_NS:
            pulses += [(start, HISTORY_FIRST_NS), (start + HISTORY_FIRST_NS + gap, HISTORY_SECOND_NS)]
            seconds.append(start + HISTORY_FIRST_NS + gap)
            start = seconds[-1] + HISTORY_SECOND_NS + HISTORY_SPACING_NS
        self.load("model_deglitch_pairs.sp", deglitch_deck(self.header_text, self.netlist, self.code, pulses))
        self.session.command("save v(xedge.xor) v(edge)")
        self.session.command(f"tran 0.5n {(seconds[-1] + HISTORY_SECOND_NS + 150.0) * 1e-9:.6g}")
        time, xor, edge = self.vectors("time", "v(xedge.xor)", "v(edge)")
        self.session.command("destroy all")
        xor_pulses, edge_pulses = analysis.pulses(time, xor, half), analysis.pulses(time, edge, half)
        if len(xor_pulses) != 4 or len(edge_pulses) != 4:
            raise measure.MeasureError(f"{len(xor_pulses)} XOR and {len(edge_pulses)} EDGE pulses from two pairs")
        shifts = [wide[0] * 1e9 - (edge_pulses[k][0] - xor_pulses[k][0]) * 1e9 for k in (1, 3)]
        history, recovery = measure.recovery(HISTORY_GAPS_NS, shifts)
        figures.update({"deglitch_history_ns": history, "deglitch_recovery_ns": recovery})
        figures.update({f"deglitch_shift_{gap:g}ns": shift for gap, shift in zip(HISTORY_GAPS_NS, shifts)})
        return figures


def delay(bench, code, verify=None):
    """Rise and fall delay of the code at the run's supply and temperature; verify is the search's
    own trial of the code at 1.2 V and 27 C, when there is one."""
    vdd = float(os.environ.get("SIGNOFF_VDD", search.TRIM_VDD))
    temp = float(os.environ.get("SIGNOFF_TEMP", search.TRIM_TEMP))
    # measure_at loads its own deck, since another deck may be loaded by now
    if verify is None or (vdd, temp) != (search.TRIM_VDD, search.TRIM_TEMP):
        final = bench.measure_at(code, vdd, temp)
    else:
        final = verify
    return {"delay_rise_ns": final.rise_ns, "delay_fall_ns": final.fall_ns}


def characterise(bench, code, header_text, netlist, folder, verify=None):
    """Every block figure that the model takes, at the run's corner."""
    blocks = Blocks(bench, header_text, netlist, code, folder)
    figures = {"trim_code": code}
    for name, part in (("delay", lambda: delay(bench, code, verify)), ("filters", blocks.filters),
                       ("lsb", blocks.lsb_comparator), ("usb", blocks.usb_comparator),
                       ("deglitch", blocks.deglitch)):
        started = process_time()
        figures.update(part())
        figures[f"{name}_cpu_s"] = process_time() - started
    return figures


def report(figures, prefix=""):
    for name, value in figures.items():
        print(f"{prefix}{name} = {value:.6g}" if isinstance(value, float) else f"{prefix}{name} = {value}")
    print(f"{prefix}lp_corner_mhz = {measure.corner_mhz(figures['lp_tau_ns'] * 1e-9):.4f}")
    print(f"{prefix}hp_corner_mhz = {measure.corner_mhz(figures['hp_tau_ns'] * 1e-9):.4f}")


def at_corner():
    """Trim search, then every block figure at the corner, printed and written for the model."""
    header, netlist, folder = search.signoff_inputs()
    bench = search.TrimBench(header, netlist, search.logic_netlist(folder), folder)
    result = search.search(bench)
    started = process_time()
    figures = characterise(bench, result.code, header, netlist, folder, result.verify)
    report(figures)
    print(f"characterisation_cpu_s = {process_time() - started:.1f}")
    return bench, result, figures, run.write_parameters(folder, figures), folder
