"""Test-mode delay from TIN to TOUT."""

import numpy as np

TARGET_NS = 125.0
TOLERANCE_PCT = 3.0

# A trial starts from an operating point found with its code already on the pins, which is the
# settled part, so its window opens after the first TIN rise alone. In simulation the edges
# after the operating point read within 0.06 ns of each other (python3 -m trim.repeatability),
# so two periods are averaged. The window is set a quarter period early so that its ends lie
# 250 ns clear of any TIN edge.
SETTLE_PERIODS = 1
MEASURED_PERIODS = 2
WINDOW_LEAD = 0.25

# After a code step on a running part the first measured edge comes this long after the step.
# It is the wait that the datasheet gives the integrator.
CODE_SETTLE_TIME = 2e-6


class WaveformError(ValueError):
    pass


def crossings(time, value, level, rising):
    above = value > level
    index = np.flatnonzero(above[1:] != above[:-1])
    if rising:
        index = index[~above[index]]
    else:
        index = index[above[index]]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def check(time, tin, tout):
    for name, array in (("time", time), ("TIN", tin), ("TOUT", tout)):
        if array is None or len(array) == 0:
            raise WaveformError(f"{name} waveform is missing")
        if not np.all(np.isfinite(array)):
            raise WaveformError(f"{name} waveform has non-finite samples")
    if not (len(time) == len(tin) == len(tout)):
        raise WaveformError("waveforms have different lengths")
    if np.any(np.diff(time) <= 0):
        raise WaveformError("time does not increase")


def trial_start(period):
    return (SETTLE_PERIODS - WINDOW_LEAD) * period


def edge_delays(time, tin, tout, vdd, period, start=None):
    """Mean rising and falling delays in ns over the measured periods, in a window that opens at
    start (by default a trial's)."""
    time, tin, tout = (np.asarray(a, dtype=float) for a in (time, tin, tout))
    check(time, tin, tout)
    level = vdd / 2
    if start is None:
        start = trial_start(period)
    stop = start + MEASURED_PERIODS * period
    result = {}
    for name, rising in (("rise", True), ("fall", False)):
        stimulus = crossings(time, tin, level, rising)
        answer = crossings(time, tout, level, rising)
        stimulus = stimulus[(stimulus >= start) & (stimulus < stop)]
        if len(stimulus) < MEASURED_PERIODS:
            raise WaveformError(f"TIN has {len(stimulus)} {name} edges in the measured periods, "
                                f"{MEASURED_PERIODS} needed")
        delays = []
        for edge in stimulus:
            later = answer[(answer > edge) & (answer < edge + period)]
            if len(later) == 0:
                raise WaveformError(f"no TOUT {name} edge within a period of the TIN edge at {edge * 1e9:.1f} ns")
            delays.append(later[0] - edge)
        result[name] = 1e9 * float(np.mean(delays))
    return result["rise"], result["fall"]


def each_edge(time, tin, tout, vdd, period, start, stop):
    """Every TIN edge from start to stop with its own delay: (time, "rise" or "fall", ns)."""
    time, tin, tout = (np.asarray(a, dtype=float) for a in (time, tin, tout))
    check(time, tin, tout)
    edges = []
    for name, rising in (("rise", True), ("fall", False)):
        answer = crossings(time, tout, vdd / 2, rising)
        for edge in crossings(time, tin, vdd / 2, rising):
            if not start <= edge < stop:
                continue
            later = answer[(answer > edge) & (answer < edge + period)]
            if len(later) == 0:
                raise WaveformError(f"no TOUT {name} edge within a period of the TIN edge at {edge * 1e9:.1f} ns")
            edges.append((edge, name, 1e9 * (later[0] - edge)))
    return sorted(edges)


def figure(rise_ns, fall_ns, target_ns=TARGET_NS):
    """The edge delay farther from the target."""
    return rise_ns if abs(rise_ns - target_ns) >= abs(fall_ns - target_ns) else fall_ns


def band(target_ns=TARGET_NS):
    return target_ns * (1 - TOLERANCE_PCT / 100), target_ns * (1 + TOLERANCE_PCT / 100)


def load(path):
    """Read a waveform file with columns time, tin and tout (seconds and volts)."""
    try:
        with open(path) as handle:
            names = [name.strip().lower() for name in handle.readline().split(",")]
            rows = [line.split(",") for line in handle if line.strip()]
    except OSError as error:
        raise WaveformError(f"cannot read waveform {path}: {error.strerror}") from None
    missing = [name for name in ("time", "tin", "tout") if name not in names]
    if missing:
        raise WaveformError(f"{path}: no {', '.join(missing)} column")
    try:
        table = np.array([[float(value) for value in row] for row in rows])
    except ValueError as error:
        raise WaveformError(f"{path}: unreadable sample ({error})") from None
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != len(names):
        raise WaveformError(f"{path}: rows do not match the header")
    return tuple(table[:, names.index(name)] for name in ("time", "tin", "tout"))
