"""The model comparator's integrate law, its fit, and the comparator bench that runs it in SystemVerilog."""

import math

import numpy as np
import pytest

from model import blocks, comparator

LAW = comparator.Law(level_up=4.6, level_down=-4.6, rise_charge=1.2, fall_charge=1.2, leak=0.0,
                     latch_rise=6.0, latch_fall=6.5)


def ramp(slope, start=-20.0, length=400.0):
    return np.array([0.0, length]), np.array([start, start + slope * length])


def crossing(slope, level=4.6, start=-20.0):
    return (level - start) / slope


# law

@pytest.mark.parametrize("slope", [0.11, 0.44, 1.76])
def test_a_ramp_decides_after_the_square_root_of_twice_the_charge_over_the_slope(slope):
    (when, rising), = comparator.outputs(*ramp(slope), LAW, 0.0, 400.0)
    assert rising
    assert when - crossing(slope) == pytest.approx(math.sqrt(2 * 1.2 / slope) + 6.0, abs=0.05)


def test_four_times_the_slope_halves_the_decision():
    slow = comparator.outputs(*ramp(0.11), LAW, 0.0, 400.0)[0][0] - crossing(0.11) - 6.0
    fast = comparator.outputs(*ramp(0.44), LAW, 0.0, 400.0)[0][0] - crossing(0.44) - 6.0
    assert slow / fast == pytest.approx(2.0, rel=0.02)


def test_a_step_decides_after_the_charge_over_the_overdrive():
    time, wave = np.array([0.0, 100.0, 100.001, 200.0]), np.array([-30.0, -30.0, 30.0, 30.0])
    law = comparator.Law(4.6, -4.6, 25.4, 1.2, 0.0, 6.0, 6.5)
    (when, _), = comparator.outputs(time, wave, law, 0.0, 200.0, step=0.01)
    assert when - 100.0 == pytest.approx(25.4 / 25.4 + 6.0, abs=0.02)


def test_falling_answers_take_the_fall_figures():
    time, wave = np.array([0.0, 100.0, 100.001, 200.0]), np.array([30.0, 30.0, -30.0, -30.0])
    law = comparator.Law(4.6, -4.6, 25.4, 50.8, 0.0, 6.0, 7.0)
    (when, rising), = comparator.outputs(time, wave, law, 0.0, 200.0, level=True, step=0.01)
    assert not rising
    assert when - 100.0 == pytest.approx(2.0 + 7.0, abs=0.02)


def bump(peak, rest=-3.0, length=250.0, level=4.6):
    time = np.linspace(0.0, length, 251)
    return time, level + rest + (peak - rest) * np.sin(np.pi * time / length)


def test_a_leak_stops_a_short_excursion_that_an_integrator_takes():
    law = comparator.Law(4.6, -4.6, 3.0, 3.0, 0.0, 6.0, 6.0)
    assert comparator.outputs(*bump(0.3), law, 0.0, 250.0)
    leaky = comparator.Law(4.6, -4.6, 3.0, 3.0, 10.0, 6.0, 6.0)
    assert comparator.outputs(*bump(0.3), leaky, 0.0, 250.0) == []
    assert comparator.outputs(*bump(2.0), leaky, 0.0, 250.0)


def test_a_flipped_comparator_holds_inside_the_hysteresis():
    time = np.array([0.0, 50.0, 100.0, 200.0, 300.0])
    wave = np.array([-20.0, 20.0, 0.0, -4.0, 20.0])
    edges = comparator.outputs(time, wave, LAW, 0.0, 300.0)
    assert [rising for _, rising in edges] == [True]


def test_leak_coefficients_match_the_closed_form_and_none():
    decay, level_share, ramp_share = comparator.step_coefficients(0.0, 0.2)
    assert (decay, level_share, ramp_share) == (1.0, 0.2, 0.1)
    for leak in (1e5, 50.0):
        decay, level_share, ramp_share = comparator.step_coefficients(leak, 0.2)
        fine = np.linspace(0.0, 0.2, 20001)
        weight = np.exp(-(0.2 - fine) / leak)
        assert level_share == pytest.approx(np.trapezoid(weight, fine), rel=1e-6)
        assert ramp_share == pytest.approx(np.trapezoid(fine / 0.2 * weight, fine), rel=1e-6)


# fit

def deck_waveform():
    """The characterisation deck's differential input (ns, mV): slow ramps, 0.44 mV/ns ramps, steps."""
    points = [(0, -32), (1000, -32), (1500, -12), (9500, 12), (10000, 12), (18000, -12), (18500, -32),
              (19000, -32), (19000 + 64 / 0.44, 32), (19600, 32), (19600 + 64 / 0.44, -32), (20200, -32),
              (20200.1, 30), (20600, 30), (20600.1, -30), (21000, -30)]
    time = np.arange(0.0, 21000.0, 0.1)
    return time, np.interp(time, [t for t, _ in points], [v for _, v in points])


def characterised(law):
    """What the characterisation would measure on transistors that follow the law exactly."""
    time, wave = deck_waveform()
    edges = comparator.outputs(time, wave, law, 0.0, time[-1])
    names = ["slow_rise", "slow_fall", "ramp_rise", "ramp_fall", "step_rise", "step_fall"]
    spans = [(1000, 10000), (10000, 18500), (19000, 19600), (19600, 20200), (20200, 20600), (20600, 21000)]
    events = {}
    for name, (start, stop), (when, rising) in zip(names, spans, edges):
        if name.startswith("slow"):
            start, stop = when - 1500, when + 1500
        events[name] = comparator.Event(name, rising, start, stop, when, blocks.SLOW_MV_NS)
    trips = (float(np.interp(edges[0][0], time, wave)), float(np.interp(edges[1][0], time, wave)))
    points, windows = blocks.excursion_segments(*trips)
    excursion = (np.array([t for t, _ in points]), np.array([v for _, v in points]))
    cases = [comparator.Case(name, rising, start, stop,
                             comparator.first_output(*excursion, law, start, stop, rising))
             for name, rising, start, stop in windows]
    return time, wave, events, trips, excursion, cases


KNOWN = comparator.Law(4.9, -4.3, 1.5, 1.1, 50.0, 6.2, 6.4, 30.0)


def test_the_fit_recovers_a_known_law():
    time, wave, events, trips, excursion, cases = characterised(KNOWN)
    law, answers = comparator.best_fit(time, wave, events, trips, *excursion, cases, leaks=[0.0, 50.0, 300.0],
                                       floors=[0.0, 30.0, 100.0])
    assert (law.leak, law.floor) == (50.0, 30.0)
    assert (law.level_up, law.level_down) == pytest.approx((4.9, -4.3), abs=1e-3)
    assert (law.rise_charge, law.fall_charge) == pytest.approx((1.5, 1.1), rel=1e-3)
    assert (law.latch_rise, law.latch_fall) == pytest.approx((6.2, 6.4), abs=1e-3)
    assert comparator.score(cases, answers) == (0, pytest.approx(0.0, abs=1e-3))


def test_the_fit_counts_a_flip_that_it_cannot_reproduce():
    time, wave, events, trips, excursion, cases = characterised(KNOWN)
    cases[0].output_ns = None
    _, answers = comparator.best_fit(time, wave, events, trips, *excursion, cases, leaks=[50.0], floors=[30.0])
    assert comparator.score(cases, answers)[0] == 1


def test_the_fit_refuses_a_ramp_faster_than_the_step():
    time, wave, events, trips, excursion, cases = characterised(LAW)
    events["ramp_rise"].output_ns = events["ramp_rise"].start_ns + 60.0
    with pytest.raises(comparator.FitError):
        comparator.fit(time, wave, events, trips, 0.0)


# the comparator bench

def bench_ready():
    if not comparator.BENCH.exists():
        pytest.fail(f"{comparator.BENCH} is missing: run make model first")


def test_the_bench_steps_the_same_law_as_the_python_twin(tmp_path):
    bench_ready()
    time, wave = deck_waveform()
    twin = comparator.outputs(time, wave, KNOWN, 0.0, time[-1])
    bench = comparator.bench_outputs(tmp_path, "deck", KNOWN, time, wave)
    assert [r for _, r in bench] == [r for _, r in twin]
    assert [t for t, _ in bench] == pytest.approx([t for t, _ in twin], abs=0.01)


def test_the_bench_reads_a_waveform_linearly_between_sparse_points(tmp_path):
    bench_ready()
    time, wave = np.array([0.0, 1000.0]), np.array([-20.0, 420.0])
    (when, rising), = comparator.bench_outputs(tmp_path, "sparse", LAW, time, wave)
    assert rising
    assert when - crossing(0.44) == pytest.approx(math.sqrt(2 * 1.2 / 0.44) + 6.0, abs=0.05)


@pytest.mark.parametrize("text", ["0 -0.02\n1e-9 -0.01 junk\n2e-9 0.03\n", "0 -0.02\n1e-9\n",
                                  "0 -0.02\n2e-9 -0.01\n1e-9 0.03\n", "0 -0.02\n1e-9 -0.01\n"])
def test_the_bench_stops_on_a_garbled_or_short_waveform(tmp_path, text, monkeypatch):
    bench_ready()
    source = tmp_path / "comparator_bad.pwl"
    monkeypatch.setattr(comparator.stimulus, "write_pwl", lambda path, points: source.write_text(text) and source)
    with pytest.raises(comparator.FitError):
        comparator.bench_outputs(tmp_path, "bad", LAW, np.array([0.0, 5.0]), np.array([-20.0, 30.0]))


@pytest.mark.parametrize("text", ["O 12.5 1\n", "O 12.5 1\nS twelve\n", "O 12.5 2\nS 30\n", "X 12.5 1\nS 30\n"])
def test_unfinished_or_garbled_bench_events_fail(tmp_path, text):
    path = tmp_path / "events"
    path.write_text(text)
    with pytest.raises(comparator.FitError):
        comparator.read_outputs(path)


