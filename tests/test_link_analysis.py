import numpy as np
import pytest

from link import analysis, stimulus

VDD = 1.2
BIT = 1e-6
STEP = 1e-9


def square(time, edges, width):
    wave = np.zeros_like(time)
    for edge in edges:
        wave[(time >= edge) & (time < edge + width)] = VDD
    return wave


def clock_and_data(bits, latency=1.3e-6, drop=None, extra=None, flip=None):
    """BCLK rising latency after each bit's start, DATA holding that bit from 0.9 us before to 0.1 us after."""
    time = np.arange(0, (len(bits) + 3) * BIT, STEP)
    rises = [k * BIT + latency for k in range(len(bits)) if k != drop]
    if extra is not None:
        rises.append(extra * BIT + latency + 0.4e-6)
    bclk = square(time, rises, 0.3e-6)
    data = np.zeros_like(time)
    for k, bit in enumerate(bits):
        value = bit ^ (k == flip)
        start = k * BIT + latency - 0.9e-6
        data[(time >= start) & (time < start + BIT)] = VDD * value
    return time, bclk, data


BITS = [0] * 4 + [1] * 8 + stimulus.prbs7(64) + [0] * 3
COMPARED = range(12, 76)


def test_clean_record_has_no_error():
    errors, seen, lag, text = analysis.recovered(*clock_and_data(BITS), VDD, BITS, 0.0, BIT, COMPARED)
    assert (errors, seen) == (0, 64)
    assert text == "".join(str(BITS[k]) for k in COMPARED)


def test_flipped_bit_counts_once():
    errors, seen, _, _ = analysis.recovered(*clock_and_data(BITS, flip=40), VDD, BITS, 0.0, BIT, COMPARED)
    assert (errors, seen) == (1, 64)


def test_missing_and_extra_clocks_are_errors():
    errors, seen, _, text = analysis.recovered(*clock_and_data(BITS, drop=30), VDD, BITS, 0.0, BIT, COMPARED)
    assert errors >= 1 and seen == 63 and "-" in text
    errors, seen, _, text = analysis.recovered(*clock_and_data(BITS, extra=50), VDD, BITS, 0.0, BIT, COMPARED)
    assert errors >= 1 and "+" in text


def test_data_sampled_at_rising_edge_not_falling():
    time, bclk, data = clock_and_data(BITS)
    valid = np.zeros_like(time, dtype=bool)
    for k in range(len(BITS)):
        valid |= (time >= k * BIT + 0.8e-6) & (time < k * BIT + 1.4e-6)
    data = np.where(valid, data, VDD - data)
    errors, _, _, _ = analysis.recovered(time, bclk, data, VDD, BITS, 0.0, BIT, COMPARED)
    assert errors == 0
    inverted_clock = VDD - bclk
    errors, _, _, _ = analysis.recovered(time, inverted_clock, data, VDD, BITS, 0.0, BIT, COMPARED)
    assert errors > 10


def test_missing_waveform_fails():
    time, bclk, data = clock_and_data(BITS)
    with pytest.raises(analysis.LinkError):
        analysis.recovered(time, bclk, data[:-5], VDD, BITS, 0.0, BIT, COMPARED)
    with pytest.raises(analysis.LinkError):
        analysis.recovered(time, bclk * 0, data, VDD, BITS, 0.0, BIT, COMPARED)
    with pytest.raises(analysis.LinkError):
        analysis.pulses(time[::-1], bclk, VDD / 2)


def test_pulse_widths_known_and_classified():
    time = np.arange(0, 4e-6, 0.1e-9)
    xor = square(time, [1.06e-6, 1.2e-6], 70e-9) + square(time, [2.3e-6], 0)
    xor += square(time, [2.5e-6], 31e-9) + square(time, [3.06e-6], 64e-9)
    edge = square(time, [1.11e-6], 25e-9) + square(time, [3.11e-6], 19e-9)
    shortest, widest, narrowest = analysis.window_pulses(
        analysis.pulses(time, xor, VDD / 2), analysis.pulses(time, edge, VDD / 2), [1e-6, 3e-6], 450e-9)
    assert shortest == pytest.approx(64e-9, abs=0.2e-9)
    assert widest == pytest.approx(31e-9, abs=0.2e-9)
    assert narrowest == pytest.approx(19e-9, abs=0.2e-9)


def test_true_pulse_is_the_one_at_the_usual_lag_in_either_order():
    time = np.arange(0, 5e-6, 0.1e-9)
    # three reversals with the true pulse 50 ns after each and a second pulse 150 ns later;
    # at the last one the second pulse is the wider
    xor = square(time, [1.05e-6, 2.05e-6], 70e-9) + square(time, [1.2e-6, 2.2e-6], 40e-9)
    for true, second in ((70e-9, 40e-9), (40e-9, 70e-9)):
        record = xor + square(time, [3.05e-6], true) + square(time, [3.2e-6], second)
        window = analysis.classify(analysis.pulses(time, record, VDD / 2), [], [1e-6, 2e-6, 3e-6], 450e-9)
        assert window.true == pytest.approx([70e-9, 70e-9, true], abs=0.2e-9)
        assert sorted(window.second) == pytest.approx(sorted([40e-9, 40e-9, second]), abs=0.2e-9)
        assert window.steady == []


def test_widest_pulse_near_the_lag_is_the_true_one():
    time = np.arange(0, 3e-6, 0.1e-9)
    for first, late in ((12e-9, 70e-9), (70e-9, 12e-9)):
        # two pulses 30 ns apart at the reversal's lag, in either order of width
        xor = square(time, [1.05e-6], first) + square(time, [1.05e-6 + first + 18e-9], late)
        window = analysis.classify(analysis.pulses(time, xor, VDD / 2), [], [1e-6], 450e-9)
        assert window.true == pytest.approx([70e-9], abs=0.2e-9)
        assert window.second == pytest.approx([12e-9], abs=0.2e-9)


def test_prbs7_period_and_source_amplitude():
    sequence = stimulus.prbs7(254)
    assert sequence[:127] == sequence[127:]
    assert sum(sequence[:127]) == 64
    assert stimulus.source_peak() == pytest.approx(0.8125, abs=0.002)


def test_power_up_pulses_are_left_out():
    time = np.arange(0, 4e-6, 0.1e-9)
    xor = square(time, [0.04e-6], 96e-9) + square(time, [3.06e-6], 64e-9) + square(time, [2.5e-6], 12e-9)
    edge = square(time, [0.09e-6], 48e-9) + square(time, [3.11e-6], 16e-9)
    shortest, widest, narrowest = analysis.window_pulses(
        analysis.pulses(time, xor, VDD / 2), analysis.pulses(time, edge, VDD / 2), [3e-6], 450e-9, 2e-6)
    assert shortest == pytest.approx(64e-9, abs=0.2e-9)
    assert widest == pytest.approx(12e-9, abs=0.2e-9)
    assert narrowest == pytest.approx(16e-9, abs=0.2e-9)


def test_window_sorts_second_pulses_and_reads_the_threshold():
    time = np.arange(0, 4e-6, 0.1e-9)
    # reversal at 1 us: true pulse 64 ns, second 43 ns 146 ns later; a steady glitch of 9 ns
    xor = square(time, [1.08e-6], 64e-9) + square(time, [1.226e-6], 43e-9) + square(time, [2.5e-6], 9e-9)
    # EDGE 48 ns into the true pulse
    edge = square(time, [1.128e-6], 16e-9)
    window = analysis.classify(analysis.pulses(time, xor, VDD / 2), analysis.pulses(time, edge, VDD / 2),
                               [1e-6], 450e-9)
    assert window.true == [pytest.approx(64e-9, abs=0.2e-9)]
    assert window.second == [pytest.approx(43e-9, abs=0.2e-9)]
    assert window.steady == [pytest.approx(9e-9, abs=0.2e-9)]
    assert window.thresholds == [pytest.approx(48e-9, abs=0.2e-9)]


def test_threshold_ignores_an_edge_outside_the_true_pulse():
    time = np.arange(0, 3e-6, 0.1e-9)
    xor = square(time, [1.08e-6], 64e-9)
    edge = square(time, [1.2e-6], 16e-9)
    window = analysis.classify(analysis.pulses(time, xor, VDD / 2), analysis.pulses(time, edge, VDD / 2),
                               [1e-6], 450e-9)
    assert window.thresholds == []


def test_spread_and_margin_in_sd():
    mean, sd = analysis.spread([60e-9, 64e-9, 68e-9])
    assert mean == pytest.approx(64e-9)
    assert sd == pytest.approx(4e-9)
    assert analysis.margin_sd(64e-9 - 48e-9, sd) == pytest.approx(4.0)
    assert analysis.margin_sd(-2e-9, sd) == pytest.approx(-0.5)
    with pytest.raises(analysis.LinkError):
        analysis.spread([])


def test_noise_has_its_rms_band_and_seed():
    points = stimulus.noise_pwl(3e-3, 40e-6, seed=7)
    values = np.array([v for _, v in points])
    assert np.sqrt(np.mean(values ** 2)) == pytest.approx(3e-3, rel=1e-3)
    step = points[1][0] - points[0][0]
    spectrum = np.abs(np.fft.rfft(values)) ** 2
    frequency = np.fft.rfftfreq(len(values), step)
    assert spectrum[frequency > 10.5e6].sum() < 1e-9 * spectrum.sum()
    low, high = spectrum[frequency < 5e6].mean(), spectrum[(frequency > 5e6) & (frequency < 10e6)].mean()
    assert low == pytest.approx(high, rel=0.2)
    assert points == stimulus.noise_pwl(3e-3, 40e-6, seed=7)
    assert points != stimulus.noise_pwl(3e-3, 40e-6, seed=8)


def test_reversal_points_stay_apart_late_in_the_record():
    bits = [0] * 90 + [1]
    text = stimulus.pwl_text(stimulus.sign_pwl(bits, 1e-6, shift=stimulus.reversal_shift(45)))
    times = [float(word) for word in text.split()[0::2]]
    assert all(b > a for a, b in zip(times, times[1:]))
    assert times[1] == pytest.approx(90e-6 + 62.5e-9 - 0.5e-9, abs=1e-12)


def test_late_record_carries_the_rest_of_the_sequence():
    whole = stimulus.frame(64)
    early, late = stimulus.frame(32), stimulus.frame(32, first_data_bit=32)
    assert len(early) == len(late) == len(whole) - 32
    data = stimulus.data_slice(32)
    assert [early[i] for i in data] + [late[i] for i in data] == [whole[i] for i in stimulus.data_slice(64)]
    assert early[:data.start] == late[:data.start] == whole[:data.start]
    assert [early[i] for i in data] != [late[i] for i in data]


def test_noise_function_keeps_every_point_in_order():
    points = stimulus.noise_pwl(3e-3, 2e-6, seed=7)
    words = stimulus.pwl_text(points, ", ").split(", ")
    assert len(words) == 2 * len(points)
    times = [float(word) for word in words[0::2]]
    assert all(b > a for a, b in zip(times, times[1:]))
    assert [float(word) for word in words[1::2]] == pytest.approx([v for _, v in points], rel=1e-5, abs=1e-9)


def offset_record():
    """Five reversals 2 us apart, true pulses 80 ns after each with their start at +80 ns.

    The offset shortens the true pulse after the reversals into + (the second and fourth) to
    20 ns and moves its start by 25 ns, and widens the glitches at falling carrier edges to
    34 ns; a widened glitch also falls 250 ns after each true pulse, inside its window."""
    time = np.arange(0, 12e-6, 0.1e-9)
    reversals = [1e-6 + 2e-6 * k for k in range(5)]
    xor = np.zeros_like(time)
    for k, reversal in enumerate(reversals):
        start, width = (reversal + 105e-9, 20e-9) if k % 2 else (reversal + 80e-9, 80e-9)
        xor += square(time, [start], width) + square(time, [reversal + 330e-9], 34e-9)
    rises = [reversal + 1e-6 for reversal in reversals]
    falls = [rise + 0.25e-6 for rise in rises]
    xor += square(time, [r + 2e-9 for r in rises], 8e-9) + square(time, [f + 2e-9 for f in falls], 34e-9)
    carrier = square(time, rises, 0.25e-6)
    edge = square(time, [reversal + 125e-9 for k, reversal in enumerate(reversals) if k % 2 == 0], 16e-9)
    return time, xor, edge, carrier, reversals


def test_shortened_true_pulse_is_not_swapped_for_a_wider_glitch():
    time, xor, edge, _, reversals = offset_record()
    window = analysis.classify(analysis.pulses(time, xor, VDD / 2), analysis.pulses(time, edge, VDD / 2),
                               reversals, 450e-9)
    assert window.true == pytest.approx([80e-9, 20e-9, 80e-9, 20e-9, 80e-9], abs=0.2e-9)
    assert window.true_starts[1] == pytest.approx(reversals[1] + 105e-9, abs=0.2e-9)
    assert sorted(window.second) == pytest.approx([34e-9] * 5, abs=0.2e-9)
    assert window.thresholds == pytest.approx([45e-9] * 3, abs=0.2e-9)


def test_true_pulse_far_from_the_usual_lag_is_missing():
    time, xor, edge, _, reversals = offset_record()
    xor -= square(time, [reversals[2] + 80e-9], 80e-9)
    xor += square(time, [reversals[2] + 200e-9], 80e-9)
    window = analysis.classify(analysis.pulses(time, xor, VDD / 2), [], reversals, 450e-9)
    assert window.true[2] == 0.0 and window.true_starts[2] is None
    assert window.true[0] == pytest.approx(80e-9, abs=0.2e-9)


def test_window_split_by_reversal_sign_and_carrier_edge():
    time, xor, edge, carrier, reversals = offset_record()
    window = analysis.classify(analysis.pulses(time, xor, VDD / 2), analysis.pulses(time, edge, VDD / 2),
                               reversals, 450e-9)
    signs = stimulus.reversal_signs([0, 1, 0, 1, 1, 0, 1, 1])
    assert signs == [-1, 1, -1, 1, -1]
    groups = analysis.true_by_sign(window, signs)
    assert groups["into_plus"] == pytest.approx([20e-9, 20e-9], abs=0.2e-9)
    assert groups["into_minus"] == pytest.approx([80e-9] * 3, abs=0.2e-9)
    rises = analysis.crossings(time, carrier, VDD / 2, True)
    falls = analysis.crossings(time, carrier, VDD / 2, False)
    glitches = analysis.steady_by_edge(window, rises, falls)
    assert glitches["at_rise"] == pytest.approx([8e-9] * 5, abs=0.2e-9)
    assert glitches["at_fall"] == pytest.approx([34e-9] * 5, abs=0.2e-9)
    # the carrier read upside down swaps the groups
    swapped = analysis.steady_by_edge(window, falls, rises)
    assert swapped["at_fall"] == glitches["at_rise"] and swapped["at_rise"] == glitches["at_fall"]


def test_split_needs_matching_signs_and_carrier_edges():
    time, xor, edge, _, reversals = offset_record()
    window = analysis.classify(analysis.pulses(time, xor, VDD / 2), [], reversals, 450e-9)
    with pytest.raises(analysis.LinkError):
        analysis.true_by_sign(window, [1, -1])
    with pytest.raises(analysis.LinkError):
        analysis.steady_by_edge(window, [], [1e-6])
