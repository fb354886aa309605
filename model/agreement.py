"""The same 16 bits through the transistor link and through the model at the corner, without noise."""

import sys
from pathlib import Path

from link import analysis, stimulus
from link.__main__ import deck, header_vdd, transient
from trim.measure import WaveformError
from trim.session import SpiceError

from . import blocks, measure, run

DATA_BITS = 16


def transistor_record(bench, header, netlist, code, folder, bits):
    """DATA and BCLK of the link bench's deck, run in the trim search's session."""
    path = Path(folder) / "agreement_link.sp"
    path.write_text(deck(header, netlist, bench.logic, code, bits))
    waves = transient(bench.session, path, stimulus.stop_time(bits), ["time", "v(bclk)", "v(data)"])
    return waves["time"], waves["v(bclk)"], waves["v(data)"]


def model_edges(changes):
    """(time, rising) of each DATA change of a model record."""
    edges, value = [], 0
    for when, level in changes:
        if level != value:
            edges.append((when, bool(level)))
        value = level
    return edges


def main():
    try:
        bench, result, figures, parameters, folder = blocks.at_corner()
        header, netlist = bench.header_text, bench.netlist
        bits = stimulus.frame(DATA_BITS)
        compared = stimulus.data_slice(DATA_BITS)

        time, bclk, data = transistor_record(bench, header, netlist, result.code, folder, bits)
        vdd = float(header_vdd(header))
        spice_errors, spice_seen, _, spice_bits = analysis.recovered(
            time, bclk, data, vdd, bits, 0.0, stimulus.BIT_TIME, compared)
        spice = measure.edge_times(time, data, vdd / 2)

        events, stop = run.simulate(folder, "agreement", parameters, figures["offset_mv"], DATA_BITS)
        model_errors, model_seen, _, model_bits = measure.record_errors(events, stop, compared)
        model = model_edges(events["D"])

        start = compared.start * stimulus.BIT_TIME
        error = measure.edge_error(spice, model, start, stimulus.stop_time(bits))
        inside = sum(start <= t for t, _ in spice)
        print(f"transistor bits: {spice_bits}")
        print(f"model bits:      {model_bits}")
        print(f"transistor_bit_errors = {spice_errors}")
        print(f"transistor_bits_compared = {spice_seen}")
        print(f"model_bit_errors = {model_errors}")
        print(f"model_bits_compared = {model_seen}")
        print(f"data_edges = {inside}")
        print(f"edge_error_ns = {error * 1e9:.3f}")
    except (SpiceError, WaveformError, measure.MeasureError, run.ModelError, analysis.LinkError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
