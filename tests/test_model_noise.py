"""The link's noise as the model reads it: the same samples, the same sign, and no record without them."""

import pytest

from link import stimulus
from model import measure, run

LAW = {"start_hysteresis_mv": 4.6, "rise_charge_mv_ns": 1.8, "fall_charge_mv_ns": 1.8, "leak_ns": 12.0,
       "floor_mv_ns": 0.0, "latch_rise_ns": 6.0, "latch_fall_ns": 6.1, "start_offset_mv": 0.0}
FIGURES = {"lp_tau_ns": 79.6, "lp_gain": 1.0, "hp_tau_ns": 79.6, "hp_gain": 0.96, "threshold_ns": 47.9,
           "edge_delay_ns": 48.0, "edge_hold_ns": 18.6, "deglitch_history_ns": 1.2, "deglitch_recovery_ns": 110.0,
           **{f"usbd_{edge}_after_{gap}ns": 124.0 for edge in ("rise", "fall") for gap in run.LINE_GAPS_NS},
           **{f"{side}_{name}": value for side in ("lsb", "usb") for name, value in LAW.items()}}
QUIET_BITS = [0] * 6


def test_the_file_holds_the_link_decks_own_numbers(tmp_path):
    points = stimulus.noise_pwl(3e-3, 20e-6, seed=20261)
    path = stimulus.write_pwl(tmp_path / "noise.pwl", points)
    lines = path.read_text().split("\n")
    assert lines[-1] == "" and len(lines) == len(points) + 1
    assert " ".join(lines[:-1]) == stimulus.pwl_text(points)


def test_a_record_takes_the_links_noise_for_its_frame_and_carrier():
    bits = stimulus.frame(16)
    assert run.noise_points(bits) == stimulus.noise_pwl(3e-3, stimulus.stop_time(bits), 20261)
    low = run.noise_points(bits, -5.0)
    assert low[-1][0] >= stimulus.stop_time(bits, 2 / 1.9e6)
    assert low != run.noise_points(bits)


def quiet_parameters(folder):
    """The typical figures with no carrier at the pins, so that only the noise file drives them."""
    path = run.write_parameters(folder, FIGURES)
    path.write_text(path.read_text().replace("+pin_peak_mv=50\n", "+pin_peak_mv=0\n"))
    assert "+pin_peak_mv=0\n" in path.read_text()
    return path


def carrier_levels(folder, name, noise_v, stop=7e-6):
    if not run.BINARY.exists():
        pytest.fail(f"{run.BINARY} is missing: run make model first")
    noise = stimulus.write_pwl(folder / f"{name}.pwl", [(0.0, noise_v), (stop, noise_v)])
    events, _ = run.simulate(folder, name, quiet_parameters(folder), FIGURES, QUIET_BITS, noise=noise)
    return [level for _, level in events["L"]]


def test_noise_is_subtracted_at_the_pins_as_in_the_link(tmp_path):
    # the link puts the noise source in series, V(s1) - V(s2), ahead of INP
    assert 1 in carrier_levels(tmp_path, "negative", -20e-3)
    assert 1 not in carrier_levels(tmp_path, "positive", 20e-3)


@pytest.mark.parametrize("text", ["0 0.001\n1e-6 0.002 stray\n7e-6 0\n", "0 0.001\n3e-6 0.002\n",
                                  "0 0.001\n2e-6 x\n7e-6 0\n"])
def test_a_garbled_or_short_noise_file_stops_the_record(tmp_path, text):
    if not run.BINARY.exists():
        pytest.fail(f"{run.BINARY} is missing: run make model first")
    noise = tmp_path / "bad.pwl"
    noise.write_text(text)
    with pytest.raises(run.ModelError):
        run.simulate(tmp_path, "bad", quiet_parameters(tmp_path), FIGURES, QUIET_BITS, noise=noise)


def test_a_missing_noise_file_stops_the_record(tmp_path):
    with pytest.raises(run.ModelError):
        run.simulate(tmp_path, "missing", quiet_parameters(tmp_path), FIGURES, QUIET_BITS, noise=tmp_path / "none.pwl")


def test_a_record_of_another_frame_is_refused():
    events = {"B": [(k * 1e-6, b) for k, b in enumerate([0, 1, 1])]}
    with pytest.raises(measure.MeasureError):
        run.record_figures(events, 3e-6, [0, 1, 0], range(1, 3))


def test_the_front_end_takes_the_lines_table_at_the_gaps_that_are_measured():
    import re
    text = (run.ROOT / "model/frontend.sv").read_text()
    gaps = re.search(r"line_gap_ns\[LINE_POINTS\] = '\{([^}]*)\}", text).group(1)
    assert [float(g) for g in gaps.split(",")] == [float(g) for g in run.LINE_GAPS_NS]
    for edge in ("rise", "fall"):
        for index, gap in enumerate(run.LINE_GAPS_NS):
            assert f'"line_{edge}_{gap}_ns=%f", plusarg)) line_{edge}_ns[{index}] = plusarg;' in text
