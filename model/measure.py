"""Block figures for the model from waveforms, and the figures of the model's own records."""

import math

import numpy as np

from link import analysis


class MeasureError(ValueError):
    pass


def _wave(time, *waves):
    try:
        return analysis.checked(time, *waves)
    except analysis.LinkError as error:
        raise MeasureError(str(error)) from None


# filters

def lowpass_fit(gain, frequency):
    """Time constant and passband gain of g / (1 + j w tau) from its complex gain at one frequency."""
    gain = complex(gain)
    phase = math.atan2(gain.imag, gain.real)
    if not -math.pi / 2 < phase < 0 or not math.isfinite(abs(gain)):
        raise MeasureError(f"low-pass phase {math.degrees(phase):.1f} degrees is not that of a first order")
    wt = math.tan(-phase)
    return wt / (2 * math.pi * frequency), abs(gain) * math.hypot(1, wt)


def highpass_fit(gain, frequency):
    """Time constant and passband gain of g j w tau / (1 + j w tau) from its complex gain at one frequency."""
    gain = complex(gain)
    phase = math.atan2(gain.imag, gain.real)
    if not 0 < phase < math.pi / 2 or not math.isfinite(abs(gain)):
        raise MeasureError(f"high-pass phase {math.degrees(phase):.1f} degrees is not that of a first order")
    wt = 1 / math.tan(phase)
    return wt / (2 * math.pi * frequency), abs(gain) * math.hypot(1, wt) / wt


def corner_mhz(tau):
    return 1e-6 / (2 * math.pi * tau)


# comparator

def first_crossing(time, wave, level, rising, start, stop):
    found = analysis.crossings(time, wave, level, rising)
    found = found[(found >= start) & (found < stop)]
    if len(found) == 0:
        direction = "rise" if rising else "fall"
        raise MeasureError(f"no {direction} through {level:.4g} between {start * 1e6:.3f} and {stop * 1e6:.3f} us")
    return float(found[0])


def crossing_or_none(time, wave, level, rising, start, stop):
    """The first crossing in the span (s), in ns, or None where there is none."""
    found = analysis.crossings(time, wave, level, rising)
    found = found[(found >= start) & (found < stop)]
    return float(found[0]) * 1e9 if len(found) else None


def trip_levels(time, diff, out, half, rise_span, fall_span):
    """Input (V) at which OUT rose on a slow upward ramp and fell on a slow downward one."""
    time, (diff, out) = _wave(time, diff, out)
    up = first_crossing(time, out, half, True, *rise_span)
    down = first_crossing(time, out, half, False, *fall_span)
    return float(np.interp(up, time, diff)), float(np.interp(down, time, diff))


def hysteresis_offset(up, down):
    """Hysteresis (half the span between the trip levels, as the offset bench gives it) and input offset."""
    if up <= down:
        raise MeasureError(f"upper trip {up:.4g} is not above the lower trip {down:.4g}")
    return (up - down) / 2, (up + down) / 2


def answer(time, diff, out, trip, half, rising, span):
    """Time from the input passing its trip level to OUT passing half the supply, in the span."""
    time, (diff, out) = _wave(time, diff, out)
    start = first_crossing(time, diff, trip, rising, *span)
    finish = first_crossing(time, out, half, rising, start, span[1])
    return finish - start


# deglitcher

def threshold_search(trial, narrow, wide, resolution):
    """Bisect the pulse width between one that gives no EDGE and one that does.

    trial(width) runs one pulse and returns (xor_width, passed). The threshold is the middle
    of the widest XOR pulse stopped and the narrowest passed, once they are within the
    resolution; trials holds every (xor_width, passed)."""
    trials = []

    def run(width):
        xor_width, passed = trial(width)
        trials.append((xor_width, passed))
        return passed

    if run(narrow):
        raise MeasureError(f"a pulse of {narrow * 1e9:.1f} ns already gave EDGE")
    if not run(wide):
        raise MeasureError(f"a pulse of {wide * 1e9:.1f} ns gave no EDGE")
    low, high = narrow, wide
    while high - low > resolution:
        middle = (low + high) / 2
        if run(middle):
            high = middle
        else:
            low = middle
    stopped = max(w for w, passed in trials if not passed)
    passed = min(w for w, passed in trials if passed)
    if passed <= stopped:
        raise MeasureError(f"a {passed * 1e9:.2f} ns pulse passed and a wider {stopped * 1e9:.2f} ns one did not")
    return (stopped + passed) / 2, trials


def recovery(gaps, shifts):
    """(history, recovery) of a shift that goes as history * exp(-gap / recovery), from its values
    at two gaps. A shift that does not fall with the gap is taken as the near one alone, with the
    near gap as its recovery, and one that is not positive as none."""
    (near, far), (near_shift, far_shift) = gaps, shifts
    if not 0 < far_shift < near_shift:
        return max(near_shift, 0.0), near
    recovery_time = (far - near) / math.log(near_shift / far_shift)
    return near_shift * math.exp(near / recovery_time), recovery_time


def usb_delays(time, usb, usbd, half, span, times=False):
    """(gap since the last USB edge, rising, delay to the next USBD edge of the same direction)
    for each USB edge that USBD follows within span, led by the edge's time when times is set;
    the first edge's gap is the time from the start."""
    time, (usb, usbd) = _wave(time, usb, usbd)
    edges = sorted([(float(t), True) for t in analysis.crossings(time, usb, half, True)]
                   + [(float(t), False) for t in analysis.crossings(time, usb, half, False)])
    found, last = [], float(time[0])
    for when, rising in edges:
        ends = analysis.crossings(time, usbd, half, rising)
        later = ends[(ends > when) & (ends < when + span)]
        if len(later):
            entry = (when - last, rising, float(later[0]) - when)
            found.append((when,) + entry if times else entry)
        last = when
    return found


def pulse_edges(time, xor, edge, half):
    """XOR rise and fall and EDGE rise and fall of a trial with one XOR pulse.

    EDGE is None when it stayed low. An EDGE that rises twice, never falls or stops part way
    is an error."""
    time, (xor, edge) = _wave(time, xor, edge)
    xor_pulses = analysis.pulses(time, xor, half)
    if len(xor_pulses) != 1:
        raise MeasureError(f"{len(xor_pulses)} XOR pulses in a trial of one")
    (xor_start, xor_width), = xor_pulses
    peak = float(np.max(edge))
    if peak < 0.1 * 2 * half:
        return xor_start, xor_start + xor_width, None
    if peak < 0.9 * 2 * half:
        raise MeasureError(f"partial EDGE of {peak:.3f} V")
    edge_pulses = analysis.pulses(time, edge, half)
    if len(edge_pulses) != 1 or edge[-1] > half:
        raise MeasureError(f"EDGE rose {len(analysis.crossings(time, edge, half, True))} times "
                           f"and ended at {edge[-1]:.3f} V")
    (edge_start, edge_width), = edge_pulses
    return xor_start, xor_start + xor_width, (edge_start, edge_start + edge_width)


# model records

def read_events(path):
    """Events of a model record and its stop time, in seconds: bit boundaries B (t, bit), and the
    levels (t, level) of CARRIER (L), USBD (U), XOR (X), EDGE (E), BCLK (C) and DATA (D)."""
    events = {kind: [] for kind in "BLUXECD"}
    stop = None
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read the model's events {path}: {error.strerror}") from None
    for number, line in enumerate(lines, 1):
        words = line.split()
        try:
            if words and words[0] == "S" and len(words) == 2:
                stop = float(words[1]) * 1e-9
                continue
            if len(words) != 3 or words[0] not in events or words[2] not in ("0", "1"):
                raise ValueError(line)
            events[words[0]].append((float(words[1]) * 1e-9, int(words[2])))
        except ValueError:
            raise MeasureError(f"{path}:{number}: unreadable event '{line}'") from None
    if stop is None:
        raise MeasureError(f"{path}: the record has no stop line, so the model did not finish")
    if not events["B"]:
        raise MeasureError(f"{path}: no bit was sent")
    return events, stop


def step_wave(changes, stop, edge=1e-13):
    """Time and level arrays of a logic signal from its (time, level) changes, with edges of 0.1 ps."""
    time, level, value = [0.0], [0.0], 0
    for when, new in changes:
        if new == value:
            continue
        if when - edge <= time[-1]:
            raise MeasureError(f"changes at {when * 1e9:.4f} ns are out of order or too close")
        time += [when - edge, when + edge]
        level += [value, new]
        value = new
    time.append(max(stop, time[-1] + edge))
    level.append(value)
    return np.array(time), np.array(level, dtype=float)


def sent_bits(events):
    """Sent bits and the bit time, from the boundaries of the record."""
    times = np.array([t for t, _ in events["B"]])
    bits = [b for _, b in events["B"]]
    if len(times) < 2:
        raise MeasureError("fewer than two bit boundaries")
    spacing = np.diff(times)
    bit_time = float(np.mean(spacing))
    if np.max(np.abs(spacing - bit_time)) > 1e-11:
        raise MeasureError("bit boundaries are not evenly spaced")
    return bits, bit_time, float(times[0])


def record_errors(events, stop, compared):
    """Bit errors, bits compared, latency and recovered bits of a record, by the link bench's rule."""
    bits, bit_time, origin = sent_bits(events)
    clock_time, clock = step_wave(events["C"], stop)
    data_time, data = step_wave(events["D"], stop)
    time = np.union1d(clock_time, data_time)
    clock = np.interp(time, clock_time, clock)
    data = np.interp(time, data_time, data)
    try:
        return analysis.recovered(time, clock, data, 1.0, bits, origin, bit_time, compared)
    except analysis.LinkError as error:
        raise MeasureError(str(error)) from None


def event_pulses(changes, stop):
    """(start, width) of each high pulse that ends inside the record."""
    out, start, value = [], None, 0
    for when, new in changes:
        if new and not value:
            start = when
        elif value and not new and start is not None:
            out.append((start, when - start))
        value = new
    return [(s, w) for s, w in out if s + w <= stop]


def edge_times(time, wave, level):
    """Rising and falling crossings of a waveform, as (time, rising) in time order."""
    time, (wave,) = _wave(time, wave)
    rises = [(float(t), True) for t in analysis.crossings(time, wave, level, True)]
    falls = [(float(t), False) for t in analysis.crossings(time, wave, level, False)]
    return sorted(rises + falls)
