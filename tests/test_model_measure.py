import math
from pathlib import Path

import numpy as np
import pytest

from link import stimulus
from model import measure

CASES = Path(__file__).resolve().parent / "cases"
F = 2e6
W = 2 * math.pi * F
VDD = 1.2


# filters

def test_lowpass_fit_recovers_tau_and_gain():
    tau, gain = measure.lowpass_fit(0.98 / (1 + 1j * W * 80e-9), F)
    assert tau == pytest.approx(80e-9, rel=1e-9)
    assert gain == pytest.approx(0.98, rel=1e-9)
    assert measure.corner_mhz(tau) == pytest.approx(1.989, abs=1e-3)
    tau, _ = measure.lowpass_fit(0.98 / (1 + 1j * W * 40e-9), F)
    assert tau == pytest.approx(40e-9, rel=1e-9)


def test_highpass_fit_recovers_tau_and_gain():
    wt = W * 75e-9
    tau, gain = measure.highpass_fit(0.95 * 1j * wt / (1 + 1j * wt), F)
    assert tau == pytest.approx(75e-9, rel=1e-9)
    assert gain == pytest.approx(0.95, rel=1e-9)


def test_filter_fits_refuse_the_other_filter_and_garbage():
    wt = W * 80e-9
    with pytest.raises(measure.MeasureError):
        measure.lowpass_fit(1j * wt / (1 + 1j * wt), F)
    with pytest.raises(measure.MeasureError):
        measure.highpass_fit(1 / (1 + 1j * wt), F)
    with pytest.raises(measure.MeasureError):
        measure.lowpass_fit(complex(float("nan"), -1.0), F)


# comparator

def comparator_record(up_mv=2.5, down_mv=-2.0, answer_ns=8.0):
    """A triangle of +-20 mV over 20 us and an output that trips at the given levels after a delay."""
    time = np.arange(0, 20e-6, 0.1e-9)
    diff = np.where(time < 10e-6, -0.02 + 4e3 * time, 0.02 - 4e3 * (time - 10e-6))
    t_up = (up_mv * 1e-3 + 0.02) / 4e3
    t_down = 10e-6 + (0.02 - down_mv * 1e-3) / 4e3
    out = np.where((time >= t_up + answer_ns * 1e-9) & (time < t_down + answer_ns * 1e-9), VDD, 0.0)
    return time, diff, out, t_up


def test_trip_levels_give_hysteresis_and_offset():
    time, diff, out, _ = comparator_record(answer_ns=0.0)
    up, down = measure.trip_levels(time, diff, out, VDD / 2, (0, 10e-6), (10e-6, 20e-6))
    hysteresis, offset = measure.hysteresis_offset(up, down)
    assert hysteresis == pytest.approx(2.25e-3, abs=0.02e-3)
    assert offset == pytest.approx(0.25e-3, abs=0.02e-3)


def test_trip_levels_in_the_wrong_order_fail():
    with pytest.raises(measure.MeasureError):
        measure.hysteresis_offset(-2e-3, 2.5e-3)


def test_answer_is_the_time_from_trip_to_output():
    time, diff, out, t_up = comparator_record(answer_ns=8.0)
    assert measure.answer(time, diff, out, 2.5e-3, VDD / 2, True, (0, 10e-6)) == pytest.approx(8e-9, abs=0.1e-9)
    assert measure.answer(time, diff, out, -2.0e-3, VDD / 2, False, (10e-6, 20e-6)) == pytest.approx(8e-9, abs=0.1e-9)


def test_answer_with_a_swapped_output_fails():
    time, diff, out, _ = comparator_record()
    with pytest.raises(measure.MeasureError):
        measure.answer(time, diff, VDD - out, 2.5e-3, VDD / 2, True, (0, 9.99e-6))


def test_missing_output_fails():
    time, diff, out, _ = comparator_record()
    with pytest.raises(measure.MeasureError):
        measure.trip_levels(time, diff, np.zeros_like(out), VDD / 2, (0, 10e-6), (10e-6, 20e-6))
    with pytest.raises(measure.MeasureError):
        measure.answer(time, diff, out[:-5], 2.5e-3, VDD / 2, True, (0, 10e-6))


# deglitcher

def test_threshold_search_finds_the_threshold():
    threshold, trials = measure.threshold_search(lambda w: (w, w >= 46.3e-9), 20e-9, 90e-9, 0.2e-9)
    assert threshold == pytest.approx(46.3e-9, abs=0.15e-9)
    assert len(trials) <= 12


def test_threshold_search_refuses_a_bad_bracket():
    with pytest.raises(measure.MeasureError):
        measure.threshold_search(lambda w: (w, True), 20e-9, 90e-9, 0.2e-9)
    with pytest.raises(measure.MeasureError):
        measure.threshold_search(lambda w: (w, False), 20e-9, 90e-9, 0.2e-9)


def test_threshold_search_refuses_a_narrower_pass_than_a_stop():
    # the reported XOR widths contradict the pass and stop answers
    with pytest.raises(measure.MeasureError):
        measure.threshold_search(lambda w: (100e-9 - w, w >= 46.3e-9), 20e-9, 90e-9, 0.2e-9)


def pulse(time, start, stop):
    return np.where((time >= start) & (time < stop), VDD, 0.0)


def test_pulse_edges_read_xor_and_edge():
    time = np.arange(0, 300e-9, 0.1e-9)
    xor = pulse(time, 50e-9, 130e-9)
    edge = pulse(time, 97e-9, 146e-9)
    xor_rise, xor_fall, (edge_rise, edge_fall) = measure.pulse_edges(time, xor, edge, VDD / 2)
    assert edge_rise - xor_rise == pytest.approx(47e-9, abs=0.1e-9)
    assert edge_fall - xor_fall == pytest.approx(16e-9, abs=0.1e-9)
    assert measure.pulse_edges(time, xor, np.zeros_like(xor), VDD / 2)[2] is None


def test_pulse_edges_refuse_runts_and_double_edges():
    time = np.arange(0, 300e-9, 0.1e-9)
    xor = pulse(time, 50e-9, 130e-9)
    with pytest.raises(measure.MeasureError):
        measure.pulse_edges(time, xor, 0.5 * pulse(time, 97e-9, 146e-9), VDD / 2)
    with pytest.raises(measure.MeasureError):
        measure.pulse_edges(time, xor, pulse(time, 97e-9, 110e-9) + pulse(time, 120e-9, 146e-9), VDD / 2)
    with pytest.raises(measure.MeasureError):
        measure.pulse_edges(time, xor, pulse(time, 97e-9, 400e-9), VDD / 2)


# model records

def test_known_events_file_reads():
    events, stop = measure.read_events(CASES / "model_events_known.txt")
    assert stop == pytest.approx(3e-6)
    assert [b for _, b in events["B"]] == [0, 1, 0]
    assert measure.event_pulses(events["X"], stop) == [(pytest.approx(120.5e-9), pytest.approx(77.75e-9))]
    assert measure.event_pulses(events["E"], stop)[0][1] == pytest.approx(47.25e-9)


@pytest.mark.parametrize("name", ["model_events_garbled.txt", "model_events_unfinished.txt", "no_such_file.txt"])
def test_bad_events_files_fail(name):
    with pytest.raises(measure.MeasureError):
        measure.read_events(CASES / name)


def record(bits, bit_time=1e-6, latency=1.46e-6, drop=None, extra=None, flip=None):
    """Events of a record whose BCLK rises latency after each boundary with DATA set 0.25 us before."""
    events = {"B": [(k * bit_time, b) for k, b in enumerate(bits)], "C": [], "D": [], "X": [], "E": []}
    for k, bit in enumerate(bits):
        rise = k * bit_time + latency
        events["D"].append((rise - 0.25e-6, bit ^ (k == flip)))
        if k != drop:
            events["C"] += [(rise, 1), (rise + 0.5e-6, 0)]
        if k == extra:
            events["C"] += [(rise + 0.6e-6, 1), (rise + 0.7e-6, 0)]
    events["C"].sort()
    return events, (len(bits) + 3) * bit_time


BITS = stimulus.frame(64)
COMPARED = stimulus.data_slice(64)


def test_clean_record_counts_no_error():
    errors, seen, _, text = measure.record_errors(*record(BITS), COMPARED)
    assert (errors, seen) == (0, 64)
    assert text == "".join(str(BITS[k]) for k in COMPARED)


def test_flipped_missing_and_extra_bits_are_errors():
    assert measure.record_errors(*record(BITS, flip=30), COMPARED)[:2] == (1, 64)
    errors, seen, _, text = measure.record_errors(*record(BITS, drop=40), COMPARED)
    assert errors >= 1 and seen == 63 and "-" in text
    errors, _, _, text = measure.record_errors(*record(BITS, extra=50), COMPARED)
    assert errors >= 1 and "+" in text


def test_record_at_another_bit_time():
    errors, seen, _, _ = measure.record_errors(*record(BITS, bit_time=2 / (F * 0.9), latency=1.6e-6), COMPARED)
    assert (errors, seen) == (0, 64)


def test_changes_out_of_order_fail():
    with pytest.raises(measure.MeasureError):
        measure.step_wave([(2e-6, 1), (1e-6, 0)], 3e-6)


def test_uneven_boundaries_fail():
    events, stop = record(BITS)
    events["B"][5] = (events["B"][5][0] + 1e-9, events["B"][5][1])
    with pytest.raises(measure.MeasureError):
        measure.record_errors(events, stop, COMPARED)


# edges

def test_edge_times_from_a_waveform():
    time = np.arange(0, 20e-6, 1e-9)
    wave = pulse(time, 10e-6, 12e-6) + pulse(time, 15e-6, 16e-6)
    found = measure.edge_times(time, wave, VDD / 2)
    assert [r for _, r in found] == [True, False, True, False]
    assert [t for t, _ in found] == pytest.approx([10e-6, 12e-6, 15e-6, 16e-6], abs=1e-9)


# parameters

def test_parameters_need_every_block_figure(tmp_path):
    from model import run
    figures = {key: 1.0 for key in list(run.FRONTEND.values()) + list(run.OWN_OFFSET.values())}
    figures["usb_leak_ns"] = 12.0
    text = run.write_parameters(tmp_path, figures).read_text()
    assert "+lp_tau_ns=1\n" in text and "+step_ns=" in text and "+lsb_hysteresis_mv=1\n" in text
    assert "+usb_leak_ns=12\n" in text and "+lsb_leak_ns=1\n" in text
    del figures["threshold_ns"]
    with pytest.raises(run.ModelError):
        run.write_parameters(tmp_path, figures)


def test_recovery_from_two_shifts():
    import math
    shifts = [1.2 * math.exp(-gap / 110.0) for gap in (64.0, 200.0)]
    assert measure.recovery((64.0, 200.0), shifts) == (pytest.approx(1.2, rel=1e-9), pytest.approx(110.0, rel=1e-9))
    assert measure.recovery((64.0, 200.0), shifts[::-1])[0] == pytest.approx(shifts[1])


def test_recovery_without_a_falling_shift_is_no_history_or_the_near_one():
    assert measure.recovery((64.0, 200.0), [-0.1, 0.05]) == (0.0, 64.0)
    assert measure.recovery((64.0, 200.0), [0.4, 0.5]) == (0.4, 64.0)


def test_usb_delays_pair_each_edge_with_the_next_like_usbd_edge():
    time = np.arange(0, 2000e-9, 0.1e-9)
    usb = pulse(time, 200e-9, 327e-9) + pulse(time, 900e-9, 1500e-9)
    usbd = pulse(time, 323e-9, 452.5e-9) + pulse(time, 1023e-9, 1624.5e-9)
    found = measure.usb_delays(time, usb, usbd, VDD / 2, 300e-9)
    assert [(round(g * 1e9), r, round(d * 1e9, 1)) for g, r, d in found] == [
        (200, True, 123.0), (127, False, 125.5), (573, True, 123.0), (600, False, 124.5)]
    assert measure.usb_delays(time, usb, np.zeros_like(usbd), VDD / 2, 300e-9) == []
