"""The same frame and noise through the transistor link and through the model at the corner, edge by edge."""

import argparse
import resource
import sys
from dataclasses import dataclass, field
from pathlib import Path
from time import process_time

import numpy as np

from link import analysis, stimulus
from link.__main__ import NOISE_SEED, SETTLED, TRUE_WINDOW, deck, header_vdd, transient
from trim import search
from trim.measure import WaveformError
from trim.session import SpiceError

from . import blocks, comparator, measure, run

DATA_BITS = 16
NOISE_MV = 3.0
# Like edges farther apart than this are not partners. CARRIER and USBD edges of one
# direction come every 500 ns, and every other class's further apart.
PAIR_LIMIT = 100e-9

# class, model event, transistor probe
CLASSES = [("carrier", "L", "v(xdut.carrier)"), ("usbd", "U", "v(xdut.usbd)"), ("edge", "E", "v(xdut.edge)"),
           ("bclk", "C", "v(bclk)"), ("data", "D", "v(data)")]
XOR_PROBE = "v(xdut.xedge.xor)"
PROBES = ["time"] + [probe for _, _, probe in CLASSES] + [XOR_PROBE]


@dataclass
class Pairing:
    """Partners of two edge lists: differences (second minus first) of the pairs, the edges of
    either list inside the window that have none, and the largest difference. An edge with no
    partner counts with its distance to the nearest like edge of the other list."""
    differences: list = field(default_factory=list)
    unpaired: int = 0
    compared: int = 0
    error: float = 0.0


def model_edges(changes):
    """(time, rising) of each change of a model record's signal."""
    edges, value = [], 0
    for when, level in changes:
        if level != value:
            edges.append((when, bool(level)))
        value = level
    return edges


def nearest(when, times):
    """Index of the time nearest to when, or None in an empty list."""
    if len(times) == 0:
        return None
    index = int(np.searchsorted(times, when))
    candidates = [k for k in (index - 1, index) if 0 <= k < len(times)]
    return min(candidates, key=lambda k: abs(times[k] - when))


def pair_edges(first, second, start, stop, limit=PAIR_LIMIT):
    """Pair like edges of two records that are each other's nearest and within limit.

    Every edge of either record inside [start, stop) is compared. Partners may lie outside
    the window, so an edge at its border is not lost to the other record's border."""
    pairing = Pairing()
    span = stop - start
    for rising in (True, False):
        own = np.array(sorted(t for t, r in first if r == rising))
        other = np.array(sorted(t for t, r in second if r == rising))
        for times, partners in ((own, other), (other, own)):
            for index, when in enumerate(times):
                if not start <= when < stop:
                    continue
                pairing.compared += 1
                match = nearest(when, partners)
                if match is None:
                    pairing.unpaired += 1
                    pairing.error = max(pairing.error, span)
                    continue
                distance = abs(partners[match] - when)
                if distance <= limit and nearest(partners[match], times) == index:
                    if times is own:
                        pairing.differences.append(float(partners[match] - when))
                    pairing.error = max(pairing.error, distance)
                else:
                    pairing.unpaired += 1
                    pairing.error = max(pairing.error, distance)
    if pairing.compared == 0:
        raise measure.MeasureError(f"no edge inside {start * 1e6:.3f} to {stop * 1e6:.3f} us")
    return pairing


def pair_pulses(first, second, reversals, window=TRUE_WINDOW, limit=PAIR_LIMIT):
    """Pair the XOR pulses (start, width) of two records that start within the window after each
    reversal, by their starts. Returns the width differences, the pulses with no partner and the
    largest difference, where a pulse with no partner differs by its own width. As with edges,
    a partner may start just outside the window."""
    pairing = Pairing()
    for reversal in reversals:
        inside = [[p for p in pulses if reversal <= p[0] < reversal + window] for pulses in (first, second)]
        near = [sorted(p for p in pulses if reversal - limit <= p[0] < reversal + window + limit)
                for pulses in (first, second)]
        starts = [np.array([s for s, _ in pulses]) for pulses in near]
        for side in (0, 1):
            other = near[1 - side]
            for when, width in inside[side]:
                pairing.compared += 1
                match = nearest(when, starts[1 - side])
                if (match is not None and abs(other[match][0] - when) <= limit
                        and near[side][nearest(other[match][0], starts[side])][0] == when):
                    difference = other[match][1] - width
                    if side == 0:
                        pairing.differences.append(float(difference))
                    pairing.error = max(pairing.error, abs(difference))
                else:
                    pairing.unpaired += 1
                    pairing.error = max(pairing.error, width)
    if pairing.compared == 0:
        raise measure.MeasureError("no XOR pulse after any reversal")
    return pairing


def compare(waves, vdd, events, stop, bits, bit_time, start=SETTLED):
    """Agreement figures of a transistor record and a model record of the same frame."""
    figures, unpaired = {}, 0
    spice_time = waves["time"]
    for name, kind, probe in CLASSES:
        spice = measure.edge_times(spice_time, waves[probe], vdd / 2)
        pairing = pair_edges(spice, model_edges(events[kind]), start, stop)
        figures[f"{name}_edge_error_ns"] = pairing.error * 1e9
        figures[f"{name}_edge_mean_ns"] = float(np.mean(pairing.differences)) * 1e9 if pairing.differences else 0.0
        figures[f"{name}_edges_compared"] = pairing.compared
        figures[f"{name}_unpaired_edges"] = pairing.unpaired
        unpaired += pairing.unpaired
    figures["unpaired_edges"] = unpaired
    reversals = [i * bit_time for i, b in enumerate(bits) if b and i * bit_time >= start]
    spice_pulses = analysis.pulses(spice_time, waves[XOR_PROBE], vdd / 2)
    pairing = pair_pulses(spice_pulses, measure.event_pulses(events["X"], stop), reversals)
    figures["xor_width_error_ns"] = pairing.error * 1e9
    figures["xor_pulses_compared"] = pairing.compared
    figures["xor_unpaired_pulses"] = pairing.unpaired
    # the row of the model's agreement stays on the recovered data's edges
    figures["edge_error_ns"] = figures["data_edge_error_ns"]
    return figures


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")


def model_record(bench, code, header, netlist, folder, bits, compared, carrier_pct=0.0, noise=None,
                 offset_on="lsb", offset_mv=0.0, verify=None, name="agreement", prefix=""):
    """Characterise the blocks at the corner and run the model on the link's own frame and noise:
    (events, stop, errors, bits compared, recovered bits, block figures). The CPU time of each
    part is printed, ngspice's included, since it runs in this process."""
    started = process_time()
    figures = blocks.characterise(bench, code, header, netlist, folder, verify)
    blocks.report(figures, prefix)
    print(f"{prefix}characterisation_cpu_s = {process_time() - started:.1f}")
    parameters = run.write_parameters(folder, figures)
    noise_path = run.noise_file(folder, name, noise) if noise is not None else None
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    events, stop = run.simulate(folder, name, parameters, figures, bits, carrier_pct, noise_path,
                                offset_on, offset_mv)
    finished = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"{prefix}record_cpu_s = {finished.ru_utime + finished.ru_stime - started.ru_utime - started.ru_stime:.1f}")
    errors, seen, _, received, _ = run.record_figures(events, stop, bits, compared)
    return events, stop, errors, seen, received, figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--noise-mv", type=float, default=NOISE_MV,
                        help="rms noise at the pins from the link's generator and seed, in mV")
    args = parser.parse_args()
    try:
        header, netlist, folder = search.signoff_inputs()
        logic = search.logic_netlist(folder)
        bench = search.TrimBench(header, netlist, logic, folder)
        result = search.search(bench)
        bits = stimulus.frame(DATA_BITS)
        compared = stimulus.data_slice(DATA_BITS)
        stop = stimulus.stop_time(bits)
        noise = stimulus.noise_pwl(args.noise_mv * 1e-3, stop, NOISE_SEED) if args.noise_mv else None

        path = Path(folder) / "agreement_link.sp"
        path.write_text(deck(header, netlist, logic, result.code, bits, noise=noise))
        waves = transient(bench.session, path, stop, PROBES)
        np.savez_compressed(Path(folder) / "agreement_waves.npz", **waves)
        vdd = float(header_vdd(header))
        spice_errors, spice_seen, _, spice_bits = analysis.recovered(
            waves["time"], waves["v(bclk)"], waves["v(data)"], vdd, bits, 0.0, stimulus.BIT_TIME, compared)

        events, model_stop, model_errors, model_seen, model_bits, _ = model_record(
            bench, result.code, header, netlist, folder, bits, compared, noise=noise, verify=result.verify)

        print(f"transistor bits: {spice_bits}")
        print(f"model bits:      {model_bits}")
        print(f"transistor_bit_errors = {spice_errors}")
        print(f"transistor_bits_compared = {spice_seen}")
        print(f"model_bit_errors = {model_errors}")
        print(f"model_bits_compared = {model_seen}")
        print_figures(compare(waves, vdd, events, min(stop, model_stop), bits, stimulus.BIT_TIME))
    except (SpiceError, WaveformError, measure.MeasureError, run.ModelError, analysis.LinkError,
            comparator.FitError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
