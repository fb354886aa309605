"""Records of the model binary and their figures."""

import contextlib
import io
import subprocess
from pathlib import Path

from link import analysis, stimulus
from link.__main__ import NOISE_SEED, SETTLED, TRUE_WINDOW, report_window

from . import measure

ROOT = Path(__file__).resolve().parent.parent
BINARY = ROOT / "build/model/model_bench"
STEP_NS = 0.2
NOISE_MV = 3.0

# frontend plusarg and the block figure that sets it; the line's delay is USB to USBD in normal
# mode, against the time since the last USB edge
LAW = ["hysteresis_mv", "rise_charge_mv_ns", "fall_charge_mv_ns", "leak_ns", "floor_mv_ns", "latch_rise_ns",
       "latch_fall_ns"]
FRONTEND = {"lp_tau_ns": "lp_tau_ns", "lp_gain": "lp_gain", "hp_tau_ns": "hp_tau_ns", "hp_gain": "hp_gain",
            "threshold_ns": "threshold_ns", "edge_delay_ns": "edge_delay_ns", "edge_hold_ns": "edge_hold_ns",
            "deglitch_history_ns": "deglitch_history_ns", "deglitch_recovery_ns": "deglitch_recovery_ns"}
for side in ("lsb", "usb"):
    FRONTEND.update({f"{side}_{name}": f"{side}_{name.replace('hysteresis', 'start_hysteresis')}" for name in LAW})
LINE_GAPS_NS = (60, 90, 125, 170, 250, 400)
for edge in ("rise", "fall"):
    FRONTEND.update({f"line_{edge}_{gap}_ns": f"usbd_{edge}_after_{gap}ns" for gap in LINE_GAPS_NS})
# each comparator's own offset, to which a record adds the pair's difference
OWN_OFFSET = {"lsb": "lsb_start_offset_mv", "usb": "usb_start_offset_mv"}


class ModelError(RuntimeError):
    pass


def link_plusargs():
    """The link bench's transmitter and coil pair."""
    return [f"+source_ohm={stimulus.SOURCE_OHM:.6g}", f"+coil_h={stimulus.COIL_H:.6e}", f"+coil_q={stimulus.COIL_Q:.6g}",
            f"+coupling={stimulus.COUPLING:.6g}", f"+pin_peak_mv={stimulus.PIN_PEAK_V * 1e3:.6g}"]


def write_parameters(folder, figures):
    """The block figures as plusargs, one a line, in the run folder."""
    missing = [key for key in list(FRONTEND.values()) + list(OWN_OFFSET.values()) if key not in figures]
    if missing:
        raise ModelError(f"no block figure for {', '.join(missing)}")
    lines = [f"+{name}={figures[key]:.6g}" for name, key in FRONTEND.items()]
    lines += link_plusargs() + [f"+step_ns={STEP_NS:g}"]
    path = Path(folder) / "model_parameters.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def bit_time(carrier_pct=0.0):
    return 2 / (stimulus.CARRIER_HZ * (1 + carrier_pct / 100))


def noise_points(bits, carrier_pct=0.0, noise_mv=NOISE_MV, seed=NOISE_SEED):
    """The noise that the link bench puts at the pins for this frame and carrier."""
    return stimulus.noise_pwl(noise_mv * 1e-3, stimulus.stop_time(bits, bit_time(carrier_pct)), seed)


def noise_file(folder, name, points):
    return stimulus.write_pwl(Path(folder) / f"noise_{name}.pwl", points)


def simulate(folder, name, parameters, figures, bits, carrier_pct=0.0, noise=None, offset_on="lsb", offset_mv=0.0):
    """One record of the frame bits. noise is a file of the link's noise points (noise_file), which
    the model subtracts at the pins as the link does, or None.

    Each comparator takes its own offset from the block figures, and the one named by offset_on
    sees its filter output minus offset_mv as well, as the link's series source makes it."""
    if not BINARY.exists():
        raise ModelError(f"{BINARY} is missing: run make first")
    if offset_on not in ("lsb", "usb"):
        raise ModelError(f"no comparator {offset_on}: lsb or usb")
    folder = Path(folder)
    events = folder / f"model_{name}.events"
    events.unlink(missing_ok=True)
    frame = folder / f"model_{name}.frame"
    frame.write_text("".join(str(int(b)) for b in bits) + "\n")
    arguments = [str(BINARY)] + Path(parameters).read_text().split() + [
        f"+frame={frame}", f"+events={events}", f"+carrier_pct={carrier_pct:g}",
        f"+lsb_offset_mv={figures[OWN_OFFSET['lsb']] + (offset_mv if offset_on == 'lsb' else 0.0):.6g}",
        f"+usb_offset_mv={figures[OWN_OFFSET['usb']] + (offset_mv if offset_on == 'usb' else 0.0):.6g}"]
    if noise is not None:
        if not Path(noise).exists():
            raise ModelError(f"the noise file {noise} is missing")
        arguments.append(f"+noise={noise}")
    done = subprocess.run(arguments, capture_output=True, text=True)
    (folder / f"model_{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise ModelError(f"model record {name} exited with {done.returncode}")
    return measure.read_events(events)


def record_figures(events, stop, bits, compared):
    """Errors, bits compared, latency, recovered bits and the window of one record of the frame bits."""
    sent, bit_period, origin = measure.sent_bits(events)
    if sent != list(bits):
        raise measure.MeasureError("the record's sent bits are not the frame")
    errors, seen, lag, received = measure.record_errors(events, stop, compared)
    reversals = [origin + i * bit_period for i, b in enumerate(sent) if b]
    pulses = analysis.classify(measure.event_pulses(events["X"], stop), measure.event_pulses(events["E"], stop),
                               reversals, TRUE_WINDOW, SETTLED)
    return errors, seen, lag, received, pulses


def window_lines(pulses, suffix):
    """report_window's lines, each name given the record's suffix."""
    text = io.StringIO()
    with contextlib.redirect_stdout(text):
        report_window(pulses)
    lines = []
    for line in text.getvalue().splitlines():
        name, _, value = line.partition(" = ")
        lines.append(f"{name}_{suffix} = {value}")
    return lines
