"""Name the cause of each bit that a saved link run lost."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from link import analysis, stimulus  # noqa: E402
from link.__main__ import SETTLED, TRUE_WINDOW  # noqa: E402

KEYS = ["time", "v(bclk)", "v(data)", "v(xdut.edge)", "v(xdut.xedge.xor)", "v(xdut.carrier)",
        "bits", "bit_time", "shift", "vdd", "data_bits"]

GLITCH = "glitch through the threshold"
SHORT = "shortened true pulse"
MISSING = "CARRIER pulse missing"
EXTRA = "extra CARRIER pulse"


def load(path):
    try:
        record = np.load(path)
    except (OSError, ValueError) as error:
        raise analysis.LinkError(f"{path}: {error}") from None
    missing = [key for key in KEYS if key not in record.files]
    if missing:
        raise analysis.LinkError(f"{path} holds no {', '.join(missing)}: rerun the link with --save")
    return {key: record[key] for key in KEYS}


def pin_lead():
    """Phase by which the open-circuit pin voltage leads the source: jwM over the primary's impedance."""
    omega = 2 * np.pi * stimulus.CARRIER_HZ
    return np.pi / 2 - np.arctan(omega * stimulus.COIL_H / (stimulus.SOURCE_OHM + stimulus.coil_ohm()))


def sent_wave(time, bits, bit_time, shift):
    """The sent carrier as it reaches the pins, its sign reversed at each one.

    The coil puts a reversal at the transmitter's zero crossing near a peak at the pins, where it
    makes a step through zero, so each reversal adds an edge."""
    sign = np.ones_like(time)
    for index, bit in enumerate(bits):
        if bit:
            sign[time >= index * bit_time + shift] *= -1
    return np.sin(2 * np.pi * time * 2 / bit_time + pin_lead()) * sign


def transmitter_rises(bits, bit_time, shift, stop, step=0.5e-9):
    """Rising edges of the sent carrier at the pins; the grid sits off the carrier's zero crossings."""
    time = np.arange(step / 2, stop, step)
    return analysis.crossings(time, sent_wave(time, bits, bit_time, shift), 0.0, True)


def carrier_lag(carrier_rises, sent_rises, period):
    """CARRIER's lag behind the sent carrier, from -period/2 to period/2, as a circular mean.

    The lag can be small or negative (the coil leads, the low-pass lags), so a plain difference
    to the last sent rise would wrap."""
    nearest = np.searchsorted(sent_rises, carrier_rises)
    nearest = np.clip(nearest, 0, len(sent_rises) - 1)
    phase = np.exp(2j * np.pi * (np.asarray(carrier_rises) - sent_rises[nearest]) / period)
    return float(np.angle(np.mean(phase))) * period / (2 * np.pi)


def carrier_slips(carrier_rises, sent_rises, reversals, period, settled, stop):
    """(start, end, CARRIER rises, sent rises) of each stretch between reversals where they differ.

    Each stretch starts halfway between a reversal and the last edge of the sent carrier before
    it, where neither carrier has an edge near; the CARRIER count is taken over the same
    stretch moved by its lag."""
    later = np.asarray([rise for rise in carrier_rises if rise > settled])
    if len(later) == 0 or len(sent_rises) == 0:
        raise analysis.LinkError("no CARRIER rise after power-up")
    lag = carrier_lag(later, np.asarray(sent_rises), period)
    zero = -pin_lead() / (2 * np.pi) * period

    def quiet(time):
        edge = zero + np.floor((time - period / 16 - zero) / (period / 2)) * period / 2
        return (edge + time) / 2

    bounds = [quiet(r) for r in reversals if quiet(r) > settled]
    bounds.append(quiet(stop - abs(lag) - period / 2))
    out = []
    for start, end in zip(bounds, bounds[1:]):
        seen = int(np.count_nonzero((later >= start + lag) & (later < end + lag)))
        sent = int(np.count_nonzero((sent_rises >= start) & (sent_rises < end)))
        if seen != sent:
            out.append((start, end, seen, sent))
    return out


def read(record):
    """One row a lost bit: (bit of the frame, sent, recovered, causes, detail)."""
    time, bclk, data = record["time"], record["v(bclk)"], record["v(data)"]
    edge, xor, carrier = record["v(xdut.edge)"], record["v(xdut.xedge.xor)"], record["v(xdut.carrier)"]
    bits = [int(b) for b in record["bits"]]
    bit_time, shift, vdd = float(record["bit_time"]), float(record["shift"]), float(record["vdd"])
    compared = stimulus.data_slice(int(record["data_bits"]))
    if compared.stop > len(bits):
        raise analysis.LinkError(f"{int(record['data_bits'])} data bits do not fit a frame of {len(bits)}")

    _, _, _, received = analysis.recovered(time, bclk, data, vdd, bits, shift, bit_time, compared)
    level = vdd / 2
    reversals = [k * bit_time + shift for k, b in enumerate(bits) if b]
    edges = [start for start, _ in analysis.pulses(time, edge, level) if start >= SETTLED]
    window = analysis.classify(analysis.pulses(time, xor, level), analysis.pulses(time, edge, level),
                               reversals, TRUE_WINDOW, SETTLED)
    true_width = dict(zip(reversals, window.true))
    period = bit_time / 2
    slips = carrier_slips(analysis.crossings(time, carrier, level, True),
                          transmitter_rises(bits, bit_time, shift, time[-1]), reversals, period, SETTLED, time[-1])

    rows = []
    for position, bit in enumerate(compared):
        if received[position] == str(bits[bit]):
            continue
        begin = bit * bit_time + shift
        inside = [t for t in edges if begin <= t < begin + TRUE_WINDOW]
        causes, details = [], []
        if bits[bit] == 0 and inside:
            causes.append(GLITCH)
            details.append(f"EDGE at {(inside[0] - begin) * 1e9:.0f} ns into a zero")
        if bits[bit] == 1 and not inside:
            causes.append(SHORT)
            details.append(f"true XOR pulse {true_width[begin] * 1e9:.1f} ns, no EDGE")
        for first, last, seen, sent in slips:
            if first <= begin < last:
                causes.append(MISSING if seen < sent else EXTRA)
                details.append(f"{seen} CARRIER rises for {sent} sent from {first * 1e6:.2f} to {last * 1e6:.2f} us")
        rows.append((bit, bits[bit], received[position], "; ".join(causes) or "none found", "; ".join(details)))
    return rows


def table(rows):
    lines = ["| bit | data bit | sent | recovered | cause | detail |", "|---|---|---|---|---|---|"]
    start = stimulus.LEAD_BITS + stimulus.PREAMBLE_BITS
    for bit, sent, received, cause, detail in rows:
        lines.append(f"| {bit} | {bit - start + 1} | {sent} | {received} | {cause} | {detail} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("records", nargs="+", type=Path,
                        help="link_waves.npz files, or folders searched for them")
    args = parser.parse_args()
    paths = []
    for path in args.records:
        paths += sorted(path.rglob("link_waves.npz")) if path.is_dir() else [path]
    if not paths:
        print("lost_bits: no link_waves.npz found", file=sys.stderr)
        return 1
    try:
        for path in paths:
            rows = read(load(path))
            print(f"{path}: {len(rows)} lost bits")
            if rows:
                print(table(rows))
            print()
    except analysis.LinkError as error:
        print(f"lost_bits: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
