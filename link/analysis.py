"""Recovered bits and pulse widths from the link bench's waveforms."""

import numpy as np


class LinkError(ValueError):
    pass


def _checked(time, *waves):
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
    time, (wave,) = _checked(time, wave)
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
    time, (bclk, data) = _checked(time, bclk, data)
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
    """Shortest true XOR pulse, widest glitch and narrowest EDGE, in seconds.

    Pulses that start before the settled time (power-up) are left out."""
    reversal_times = np.asarray(reversal_times)
    xor_pulses = [(s, w) for s, w in xor_pulses if s >= settled]
    edge_pulses = [(s, w) for s, w in edge_pulses if s >= settled]
    true_widths, glitches = [], []
    for reversal in reversal_times:
        inside = [w for s, w in xor_pulses if reversal <= s < reversal + window]
        true_widths.append(max(inside) if inside else 0.0)
    for start, width in xor_pulses:
        if not np.any((start >= reversal_times) & (start < reversal_times + window)):
            glitches.append(width)
    shortest = min(true_widths) if true_widths else 0.0
    widest = max(glitches) if glitches else 0.0
    narrowest = min(w for _, w in edge_pulses) if edge_pulses else 0.0
    return shortest, widest, narrowest
