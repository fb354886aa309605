#!/usr/bin/env python3
"""Writes the test-mode waveforms of tests/test_trim.py (generated files, rerun to remake)."""

from pathlib import Path

HERE = Path(__file__).resolve().parent
VDD = 1.2
PERIOD = 1e-6
EDGE = 2e-9
STOP = 6.5e-6


def corners(start, rise_delay, fall_delay, stop=STOP, settled_at=0.0, unsettled=0.0):
    """Breakpoints of a square wave whose edges start at start + k period/2, each edge before
    settled_at later by unsettled."""
    points = [(0.0, 0.0)]
    time, high = start, False
    while time < stop:
        delay = (fall_delay if high else rise_delay) + (unsettled if time < settled_at else 0.0)
        begin = time + delay
        if begin + EDGE < stop:
            points += [(begin, VDD if high else 0.0), (begin + EDGE, 0.0 if high else VDD)]
        high = not high
        time += PERIOD / 2
    return points


def level(points, time):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1]


def write(name, rise_ns, fall_ns, columns=("time", "tin", "tout"), stop=STOP, settled_at=0.0, unsettled_ns=0.0):
    tin = corners(0.5e-6, 0.0, 0.0, stop)
    tout = corners(0.5e-6, rise_ns * 1e-9, fall_ns * 1e-9, stop, settled_at, unsettled_ns * 1e-9)
    times = sorted({t for t, _ in tin} | {t for t, _ in tout} | {stop})
    with open(HERE / name, "w") as handle:
        handle.write(",".join(columns) + "\n")
        for time in times:
            values = {"time": time, "tin": level(tin, time), "tout": level(tout, time)}
            handle.write(",".join(f"{values[c]:.6e}" for c in columns) + "\n")


def main():
    write("delay_known.csv", 123.4, 123.4)
    write("delay_rise_short.csv", 110.0, 145.0)
    write("delay_fall_short.csv", 145.0, 110.0)
    write("delay_no_tout.csv", 125.0, 125.0, columns=("time", "tin"))
    # the search's own record length with the longest delay of the range, and one cut too short
    write("delay_longest_record.csv", 217.0, 211.0, stop=3.0e-6)
    write("delay_cut_short.csv", 217.0, 211.0, stop=2.7e-6)
    # the verify's record: the code stepped at 0.5 us, every edge before the window reading 0.9 ns long
    write("delay_verify_settling.csv", 124.6, 125.2, stop=4.5e-6, settled_at=2.25e-6, unsettled_ns=0.9)
    write("delay_verify_longest.csv", 217.0, 211.0, stop=4.5e-6)
    with open(HERE / "delay_garbled.csv", "w") as handle:
        handle.write("time,tin,tout\n0,0,0\n1e-9,0.6,x\n2e-9,1.2\n")


if __name__ == "__main__":
    main()
