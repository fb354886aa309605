"""Recovered bits and pulse widths from the link bench's waveforms."""

import numpy as np


class LinkError(ValueError):
    pass


def checked(time, *waves):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 2 or np.any(np.diff(time) <= 0):
        raise LinkError("time is missing or does not increase")
    out = []
    for wave in waves:
        wave = np.asarray(wave, dtype=float)
        if wave.shape != time.shape or not np.all(np.isfinite(wave)):
            raise LinkError("a waveform is missing, short or not finite")
        out.append(wave)
    return time, out


def crossings(time, wave, level, rising):
    above = wave > level
    index = np.flatnonzero(above[1:] != above[:-1])
    index = index[~above[index]] if rising else index[above[index]]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def pulses(time, wave, level):
    """(start, width) of each high pulse that starts and ends inside the record."""
    time, (wave,) = checked(time, wave)
    rises = crossings(time, wave, level, True)
    falls = crossings(time, wave, level, False)
    out = []
    for start in rises:
        later = falls[falls > start]
        if len(later):
            out.append((start, later[0] - start))
    return out


def bit_windows(clock_rises, bit_time, origin):
    """Offset in the bit of the window edge, set in the widest gap between clock phases."""
    if len(clock_rises) == 0:
        raise LinkError("no BCLK edge")
    phases = np.sort(np.mod(np.asarray(clock_rises) - origin, bit_time))
    gaps = np.diff(np.concatenate([phases, [phases[0] + bit_time]]))
    widest = int(np.argmax(gaps))
    return (phases[widest] + gaps[widest] / 2) % bit_time


def recovered(time, bclk, data, vdd, bits, origin, bit_time, compared, max_lag=4):
    """Bit errors, compared bits, latency in bits and the recovered bits ('-' no clock, '+' two).

    A window with no clock or two clocks is an error."""
    time, (bclk, data) = checked(time, bclk, data)
    rises = crossings(time, bclk, vdd / 2, True)
    offset = bit_windows(rises, bit_time, origin)
    index = np.floor((rises - origin - offset) / bit_time).astype(int)
    values = np.interp(rises, time, data) > vdd / 2
    best = None
    for lag in range(max_lag + 1):
        errors, seen, text = 0, 0, ""
        for bit in compared:
            hits = np.flatnonzero(index == bit + lag)
            if len(hits) != 1:
                errors += 1
                text += "-" if len(hits) == 0 else "+"
                continue
            seen += 1
            errors += int(values[hits[0]] != bool(bits[bit]))
            text += "1" if values[hits[0]] else "0"
        if best is None or errors < best[0]:
            best = (errors, seen, lag, text)
    return best


def window_pulses(xor_pulses, edge_pulses, reversal_times, window, settled=0.0):
    """Shortest true XOR pulse, widest steady glitch and narrowest EDGE, in seconds.

    Pulses that start before the settled time (power-up) are left out."""
    window_set = classify(xor_pulses, edge_pulses, reversal_times, window, settled)
    shortest = min(window_set.true) if window_set.true else 0.0
    widest = max(window_set.steady) if window_set.steady else 0.0
    narrowest = min(window_set.edges) if window_set.edges else 0.0
    return shortest, widest, narrowest


class WindowSet:
    """XOR pulses sorted by kind, with the deglitch threshold seen on the true ones.

    true: the widest pulse after each reversal that starts near the usual lag (0 where none).
    second: the other pulses of the windows after reversals. steady: pulses outside every window.
    thresholds: EDGE rise minus XOR rise, for each true pulse that an EDGE rose inside.
    edges: EDGE widths. true_starts and steady_starts give where the pulses began."""

    def __init__(self, true, second, steady, thresholds, edges, true_starts=None, steady_starts=None):
        self.true, self.second, self.steady = true, second, steady
        self.thresholds, self.edges = thresholds, edges
        self.true_starts = true_starts if true_starts is not None else [None] * len(true)
        self.steady_starts = steady_starts if steady_starts is not None else [None] * len(steady)


# An offset moves one edge of the true pulse by 20 to 30 ns, and the next pulse (the second
# one, or a glitch) starts 145 ns or more after it.
TRUE_CAPTURE = 70e-9


def classify(xor_pulses, edge_pulses, reversal_times, window, settled=0.0, capture=TRUE_CAPTURE):
    """Sort pulses by the transmitter's reversal times.

    The true pulse is the first XOR event after a reversal, since the glitch of the carrier edge
    before it falls ahead of the reversal. Its usual lag is the median start of the first pulse
    over all reversals, and the true pulse is the widest one that starts within capture of it.
    Widths alone would not do: under offset a true pulse can shrink below a widened glitch in
    the same window."""
    reversal_times = np.asarray(reversal_times)
    xor_pulses = [(s, w) for s, w in xor_pulses if s >= settled]
    edge_pulses = [(s, w) for s, w in edge_pulses if s >= settled]
    edge_starts = np.array([s for s, _ in edge_pulses])

    windows = [[(s, w) for s, w in xor_pulses if reversal <= s < reversal + window] for reversal in reversal_times]
    lags = [min(inside)[0] - reversal for reversal, inside in zip(reversal_times, windows) if inside]
    lag = float(np.median(lags)) if lags else 0.0

    true, true_starts, second, thresholds, used = [], [], [], [], set()
    for reversal, inside in zip(reversal_times, windows):
        used.update(inside)
        near = [(w, s) for s, w in inside if abs(s - reversal - lag) <= capture]
        if not near:
            true.append(0.0)
            true_starts.append(None)
            second += [w for _, w in inside]
            continue
        width, start = max(near)
        true.append(width)
        true_starts.append(start)
        second += [w for s, w in inside if (s, w) != (start, width)]
        rising = edge_starts[(edge_starts > start) & (edge_starts <= start + width)]
        if len(rising):
            thresholds.append(float(rising[0] - start))
    steady = [(s, w) for s, w in xor_pulses if (s, w) not in used]
    return WindowSet(true, second, [w for _, w in steady], thresholds, [w for _, w in edge_pulses],
                     true_starts, [s for s, _ in steady])


def true_by_sign(window_set, signs):
    """True pulse widths after reversals into + and into -; signs is the carrier's sign after each."""
    if len(signs) != len(window_set.true):
        raise LinkError(f"{len(signs)} reversal signs for {len(window_set.true)} reversals")
    return {"into_plus": [w for w, sign in zip(window_set.true, signs) if sign > 0],
            "into_minus": [w for w, sign in zip(window_set.true, signs) if sign < 0]}


def steady_by_edge(window_set, carrier_rises, carrier_falls):
    """Steady glitch widths at rising and falling CARRIER edges.

    A glitch spans the time from a CARRIER edge to the matching USBD edge, so it is put at the
    CARRIER edge nearest either of its ends."""
    rises, falls = np.asarray(carrier_rises, dtype=float), np.asarray(carrier_falls, dtype=float)
    if window_set.steady and (len(rises) == 0 or len(falls) == 0):
        raise LinkError("CARRIER has no rising or no falling edge to place the glitches at")
    groups = {"at_rise": [], "at_fall": []}
    for start, width in zip(window_set.steady_starts, window_set.steady):
        if start is None:
            raise LinkError("a glitch has no start time")
        ends = np.array([start, start + width])
        to_rise = np.min(np.abs(rises[:, None] - ends[None, :]))
        to_fall = np.min(np.abs(falls[:, None] - ends[None, :]))
        groups["at_rise" if to_rise <= to_fall else "at_fall"].append(width)
    return groups


def spread(values):
    """Mean and standard deviation; a single value has no spread."""
    if len(values) == 0:
        raise LinkError("no pulse to take statistics of")
    values = np.asarray(values, dtype=float)
    return float(np.mean(values)), float(np.std(values, ddof=1)) if len(values) > 1 else 0.0


def margin_sd(distance, sd):
    """A margin in standard deviations; with no spread it is unbounded, printed as a large number."""
    return distance / sd if sd > 0 else (1e3 if distance > 0 else -1e3)
