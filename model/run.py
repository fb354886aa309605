"""Records of the model binary and their figures."""

import contextlib
import io
import subprocess
from pathlib import Path

from link import analysis, stimulus
from link.__main__ import SETTLED, TRUE_WINDOW, report_window

from . import measure

ROOT = Path(__file__).resolve().parent.parent
BINARY = ROOT / "build/model/model_bench"
STEP_NS = 0.2
NOISE_MV = 3.0
NOISE_SEED = 20261

# block figures that the frontend reads
FRONTEND_KEYS = ["lp_tau_ns", "lp_gain", "hp_tau_ns", "hp_gain", "hysteresis_mv", "step_rise_ns", "step_fall_ns",
                 "ramp_rise_ns", "ramp_fall_ns", "ramp_slope_mv_ns", "delay_rise_ns", "delay_fall_ns",
                 "threshold_ns", "edge_delay_ns", "edge_hold_ns"]


class ModelError(RuntimeError):
    pass


def link_plusargs():
    """The link bench's transmitter and coil pair."""
    return [f"+source_ohm={stimulus.SOURCE_OHM:.6g}", f"+coil_h={stimulus.COIL_H:.6e}", f"+coil_q={stimulus.COIL_Q:.6g}",
            f"+coupling={stimulus.COUPLING:.6g}", f"+pin_peak_mv={stimulus.PIN_PEAK_V * 1e3:.6g}",
            f"+noise_band_hz={stimulus.NOISE_BAND_HZ:.6e}"]


def write_parameters(folder, figures):
    """The block figures as plusargs, one a line, in the run folder."""
    missing = [key for key in FRONTEND_KEYS + ["offset_mv"] if key not in figures]
    if missing:
        raise ModelError(f"no block figure for {', '.join(missing)}")
    lines = [f"+{key}={figures[key]:.6g}" for key in FRONTEND_KEYS] + link_plusargs() + [f"+step_ns={STEP_NS:g}"]
    path = Path(folder) / "model_parameters.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def simulate(folder, name, parameters, offset_mv, data_bits, carrier_pct=0.0, noise_mv=0.0,
             lsb_offset_mv=0.0, seed=NOISE_SEED):
    """One record; the comparator pair's own offset is offset_mv, and lsb_offset_mv adds to the LSB side."""
    if not BINARY.exists():
        raise ModelError(f"{BINARY} is missing: run make first")
    events = Path(folder) / f"model_{name}.events"
    events.unlink(missing_ok=True)
    arguments = [str(BINARY)] + Path(parameters).read_text().split() + [
        f"+data_bits={data_bits}", f"+events={events}", f"+carrier_pct={carrier_pct:g}", f"+noise_mv={noise_mv:g}",
        f"+seed={seed}", f"+usb_offset_mv={offset_mv:.6g}", f"+lsb_offset_mv={offset_mv + lsb_offset_mv:.6g}"]
    done = subprocess.run(arguments, capture_output=True, text=True)
    (Path(folder) / f"model_{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise ModelError(f"model record {name} exited with {done.returncode}")
    return measure.read_events(events)


def record_figures(events, stop, data_bits):
    """Errors, bits compared and the window of one record, checked against the link's frame."""
    bits, bit_time, origin = measure.sent_bits(events)
    if bits != stimulus.frame(data_bits):
        raise measure.MeasureError("the record's sent bits are not the link bench's frame")
    errors, compared, lag, received = measure.record_errors(events, stop, stimulus.data_slice(data_bits))
    reversals = [origin + i * bit_time for i, b in enumerate(bits) if b]
    pulses = analysis.classify(measure.event_pulses(events["X"], stop), measure.event_pulses(events["E"], stop),
                               reversals, TRUE_WINDOW, SETTLED)
    return errors, compared, lag, received, pulses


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
