"""Edge pairing of the agreement between the transistor link and the model."""

import pytest

from model import agreement, measure

SPICE = [(10e-6, True), (10.5e-6, False), (11e-6, True), (11.5e-6, False)]
MODEL = [(10.004e-6, True), (10.490e-6, False), (11.002e-6, True), (11.503e-6, False)]


def test_pairs_give_their_differences_in_either_order():
    pairing = agreement.pair_edges(SPICE, MODEL, 9e-6, 20e-6)
    assert (pairing.unpaired, pairing.compared) == (0, 8)
    assert sorted(pairing.differences) == pytest.approx([-10e-9, 2e-9, 3e-9, 4e-9], abs=1e-13)
    assert pairing.error == pytest.approx(10e-9, abs=1e-13)
    assert agreement.pair_edges(MODEL, SPICE, 9e-6, 20e-6).error == pytest.approx(10e-9, abs=1e-13)


def test_a_shifted_edge_gives_its_difference():
    shifted = MODEL[:2] + [(11.030e-6, True)] + MODEL[3:]
    pairing = agreement.pair_edges(SPICE, shifted, 9e-6, 20e-6)
    assert pairing.unpaired == 0
    assert pairing.error == pytest.approx(30e-9, abs=1e-13)


def test_an_edge_without_partner_is_counted():
    pairing = agreement.pair_edges(SPICE, MODEL[:2] + MODEL[3:], 9e-6, 20e-6)
    assert pairing.unpaired == 1
    assert pairing.error > 0.9e-6
    extra = sorted(MODEL + [(10.2e-6, True), (10.25e-6, False)])
    assert agreement.pair_edges(SPICE, extra, 9e-6, 20e-6).unpaired == 2


def test_edges_farther_than_the_limit_are_not_partners():
    late = [(t + 150e-9, r) for t, r in MODEL]
    pairing = agreement.pair_edges(SPICE, late, 9e-6, 20e-6)
    assert pairing.unpaired == 8
    assert pairing.error >= 140e-9


def test_only_like_edges_pair():
    swapped = [(t, not r) for t, r in MODEL]
    pairing = agreement.pair_edges(SPICE, swapped, 9e-6, 20e-6)
    assert pairing.unpaired == 8


def test_a_partner_outside_the_window_still_pairs():
    pairing = agreement.pair_edges([(10.0e-6, True)], [(9.998e-6, True)], 10e-6, 11e-6)
    assert (pairing.unpaired, pairing.compared) == (0, 1)
    assert pairing.error == pytest.approx(2e-9, abs=1e-13)


def test_pairing_needs_edges():
    with pytest.raises(measure.MeasureError):
        agreement.pair_edges(SPICE, MODEL, 30e-6, 40e-6)


def test_xor_widths_pair_by_start_after_each_reversal():
    spice = [(1.06e-6, 70e-9), (1.21e-6, 40e-9), (3.06e-6, 72e-9)]
    model = [(1.062e-6, 66e-9), (1.212e-6, 45e-9), (3.061e-6, 72e-9)]
    pairing = agreement.pair_pulses(spice, model, [1e-6, 3e-6])
    assert (pairing.unpaired, pairing.compared) == (0, 6)
    assert sorted(pairing.differences) == pytest.approx([-4e-9, 0.0, 5e-9], abs=1e-13)
    assert pairing.error == pytest.approx(5e-9, abs=1e-13)


def test_a_missing_xor_pulse_counts_with_its_width():
    spice = [(1.06e-6, 70e-9), (1.21e-6, 40e-9)]
    model = [(1.062e-6, 66e-9)]
    pairing = agreement.pair_pulses(spice, model, [1e-6])
    assert pairing.unpaired == 1
    assert pairing.error == pytest.approx(40e-9, abs=1e-13)


def test_model_edges_keep_changes_only():
    changes = [(0.0, 0), (1e-6, 1), (1.5e-6, 1), (2e-6, 0)]
    assert agreement.model_edges(changes) == [(1e-6, True), (2e-6, False)]


def test_an_xor_pulse_just_past_the_window_still_pairs():
    spice = [(1.06e-6, 70e-9), (1.4505e-6, 12e-9)]
    model = [(1.062e-6, 66e-9), (1.4498e-6, 12.5e-9)]
    pairing = agreement.pair_pulses(spice, model, [1e-6])
    assert (pairing.unpaired, pairing.compared) == (0, 3)
    assert pairing.error == pytest.approx(4e-9, abs=1e-13)
