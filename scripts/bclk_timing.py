"""The datasheet's BCLK and DATA timing table, from the RTL test's log and the link runs' waveforms."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from link import analysis, stimulus  # noqa: E402

KEYS = ["time", "v(bclk)", "v(data)", "bits", "bit_time", "shift", "vdd", "data_bits"]
RTL_NAMES = ["bclk_period_min_us", "bclk_period_max_us", "latency_min_us", "latency_max_us", "data_setup_min_ns"]


class TimingError(ValueError):
    pass


def load(path):
    try:
        record = np.load(path)
    except (OSError, ValueError) as error:
        raise TimingError(f"{path}: {error}") from None
    missing = [key for key in KEYS if key not in record.files]
    if missing:
        raise TimingError(f"{path} holds no {', '.join(missing)}: rerun the link with --save")
    return {key: record[key] for key in KEYS}


def spread(values, what):
    if len(values) == 0:
        raise TimingError(f"no {what} in the record")
    return float(np.min(values)), float(np.max(values))


def timing(record):
    """BCLK and DATA timing of one link record, in seconds, from the first reversal of the preamble.

    Each bit from that reversal to the last data bit must have exactly one BCLK rise, and the
    latency of a bit runs from its boundary at the transmitter to that rise."""
    time, bclk, data = record["time"], record["v(bclk)"], record["v(data)"]
    time, (bclk, data) = analysis.checked(time, bclk, data)
    bits = [int(b) for b in record["bits"]]
    bit_time, shift, vdd = float(record["bit_time"]), float(record["shift"]), float(record["vdd"])
    first = stimulus.LEAD_BITS
    if bits[first:first + stimulus.PREAMBLE_BITS] != [1] * stimulus.PREAMBLE_BITS:
        raise TimingError("the record's frame has no preamble where the link bench puts it")
    counted = range(first, stimulus.data_slice(int(record["data_bits"])).stop)
    if counted.stop > len(bits):
        raise TimingError(f"{int(record['data_bits'])} data bits do not fit a frame of {len(bits)}")

    errors, _, lag, received = analysis.recovered(time, bclk, data, vdd, bits, shift, bit_time, counted)
    if errors:
        raise TimingError(f"{errors} of the counted bits were lost ({received}), so the timing is not the design's")
    level = vdd / 2
    rises = analysis.crossings(time, bclk, level, True)
    falls = analysis.crossings(time, bclk, level, False)
    changes = np.sort(np.concatenate([analysis.crossings(time, data, level, True),
                                      analysis.crossings(time, data, level, False)]))
    offset = analysis.bit_windows(rises, bit_time, shift)
    index = np.floor((rises - shift - offset) / bit_time).astype(int)
    latency, owned = [], []
    for bit in counted:
        hits = rises[index == bit + lag]
        if len(hits) != 1:
            raise TimingError(f"bit {bit} has {len(hits)} BCLK rises")
        latency.append(hits[0] - (shift + bit * bit_time))
        owned.append(hits[0])

    start, stop = shift + first * bit_time, owned[-1]
    inside = rises[(rises >= start) & (rises <= stop)]
    periods = np.diff(inside)
    high = [falls[falls > rise][0] - rise for rise in inside if np.any(falls > rise)]
    low = [rises[rises > fall][0] - fall for fall in falls[(falls >= start) & (falls < stop)]]
    setup = [rise - changes[changes < rise][-1] for rise in inside if np.any(changes < rise)]
    hold = [changes[changes > rise][0] - rise for rise in inside if np.any(changes > rise)]
    return {"period": spread(periods, "BCLK period"), "high": spread(high, "BCLK high time"),
            "low": spread(low, "BCLK low time"), "setup": spread(setup, "DATA change before a BCLK rise"),
            "hold": spread(hold, "DATA change after a BCLK rise"), "latency": spread(latency, "latency")}


def rtl_figures(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TimingError(f"cannot read {path}: {error.strerror}") from None
    if not re.search(r"^failures = 0$", text, re.M):
        raise TimingError(f"{path}: the RTL test did not end with failures = 0")
    figures = {}
    for name in RTL_NAMES:
        found = re.findall(rf"^{name} = (\S+)$", text, re.M)
        if len(found) != 1:
            raise TimingError(f"{path}: {name} printed {len(found)} times, once needed")
        figures[name] = float(found[0])
    return figures


def microseconds(pair):
    return f"{pair[0] * 1e6:.3f} to {pair[1] * 1e6:.3f} us"


def nanoseconds(pair):
    return f"{pair[0] * 1e9:.0f} to {pair[1] * 1e9:.0f} ns"


def least(pair):
    return f"{pair[0] * 1e9:.0f} ns or more"


def table(rtl, runs, labels):
    rows = [
        ("BCLK period", f"{rtl['bclk_period_min_us']:.2f} to {rtl['bclk_period_max_us']:.2f} us",
         [microseconds(run["period"]) for run in runs]),
        ("BCLK high", "", [nanoseconds(run["high"]) for run in runs]),
        ("BCLK low", "", [nanoseconds(run["low"]) for run in runs]),
        ("DATA valid before the BCLK rise", f"{rtl['data_setup_min_ns']:.0f} ns or more",
         [least(run["setup"]) for run in runs]),
        ("DATA held after the BCLK rise", "", [least(run["hold"]) for run in runs]),
        ("latency, bit boundary at the transmitter to the BCLK rise of that bit",
         f"{rtl['latency_min_us']:.2f} to {rtl['latency_max_us']:.2f} us", [microseconds(run["latency"]) for run in runs]),
    ]
    widths = " ".join(["40"] + ["15"] * (len(labels) + 1))
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {widths}", "",
             "   * - parameter", "     - RTL test"] + [f"     - link, {label}" for label in labels]
    for name, from_rtl, from_link in rows:
        lines.append(f"   * - {name}")
        lines += [f"     - {cell}".rstrip() for cell in [from_rtl, *from_link]]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", required=True, help="the log of make check-rtl (build/logic/check_rtl.log)")
    parser.add_argument("runs", nargs="+", metavar="LABEL=WAVES",
                        help="a column's label and the link_waves.npz of a link run with --save, e.g. tt=build/.../link_waves.npz")
    args = parser.parse_args()
    try:
        columns = [run.split("=", 1) for run in args.runs]
        if any(len(column) != 2 or not all(column) for column in columns):
            raise TimingError("each run is LABEL=WAVES")
        rtl = rtl_figures(args.rtl)
        runs = [timing(load(path)) for _, path in columns]
    except (TimingError, analysis.LinkError) as error:
        print(f"bclk_timing: {error}", file=sys.stderr)
        return 1
    print(f".. generated by scripts/bclk_timing.py from {args.rtl} and " + ", ".join(path for _, path in columns))
    print()
    print(table(rtl, runs, [label for label, _ in columns]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
