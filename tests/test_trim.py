import subprocess
import sys
from pathlib import Path

import pytest

from trim import measure, search

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.2
PERIOD = 1e-6


def delays(name):
    return measure.edge_delays(*measure.load(CASES / name), VDD, PERIOD)


def test_cases_match_their_generator(tmp_path):
    script = CASES / "trim_waveforms.py"
    copy = tmp_path / script.name
    copy.write_text(script.read_text())
    subprocess.run([sys.executable, str(copy)], check=True)
    for path in CASES.glob("delay_*.csv"):
        assert (tmp_path / path.name).read_text() == path.read_text(), path.name


def test_known_delay():
    rise, fall = delays("delay_known.csv")
    assert rise == pytest.approx(123.4, abs=0.05)
    assert fall == pytest.approx(123.4, abs=0.05)


def test_rise_and_fall_are_not_swapped():
    rise, fall = delays("delay_rise_short.csv")
    assert rise == pytest.approx(110.0, abs=0.05)
    assert fall == pytest.approx(145.0, abs=0.05)


@pytest.mark.parametrize("name, worst", [("delay_rise_short.csv", 145.0), ("delay_fall_short.csv", 145.0)])
def test_figure_is_the_edge_farther_from_target(name, worst):
    assert measure.figure(*delays(name)) == pytest.approx(worst, abs=0.05)


def test_figure_picks_either_order():
    assert measure.figure(118.0, 135.0) == 135.0
    assert measure.figure(135.0, 118.0) == 135.0
    assert measure.figure(130.0, 116.0) == 116.0
    assert measure.figure(116.0, 130.0) == 116.0


@pytest.mark.parametrize("name, message", [
    ("delay_no_tout.csv", "no tout column"),
    ("delay_garbled.csv", "unreadable sample"),
    ("delay_absent.csv", "cannot read waveform"),
])
def test_missing_or_garbled_waveform_fails(name, message):
    with pytest.raises(measure.WaveformError, match=message):
        delays(name)


def test_longest_delay_fits_the_search_record():
    time, tin, tout = measure.load(CASES / "delay_longest_record.csv")
    assert time[-1] == pytest.approx(search.STOP_TIME)
    rise, fall = measure.edge_delays(time, tin, tout, VDD, PERIOD)
    assert rise == pytest.approx(217.0, abs=0.05)
    assert fall == pytest.approx(211.0, abs=0.05)


def test_record_cut_before_the_last_answer_fails():
    with pytest.raises(measure.WaveformError, match="no TOUT rise edge"):
        delays("delay_cut_short.csv")


def test_flat_output_fails():
    time, tin, tout = measure.load(CASES / "delay_known.csv")
    with pytest.raises(measure.WaveformError, match="no TOUT rise edge"):
        measure.edge_delays(time, tin, tout * 0, VDD, PERIOD)


class LawBench:
    """Delay following 1/(I0 + code Iunit), with the rising edge slower by skew_ns."""

    def __init__(self, fixed_units, scale, skew_ns=0.0):
        self.fixed_units, self.scale, self.skew_ns, self.calls = fixed_units, scale, skew_ns, []

    def measure(self, code):
        self.calls.append(code)
        base = self.scale / (self.fixed_units + code)
        return search.Trial(code, base + self.skew_ns, base)



@pytest.mark.parametrize("scale, skew", [(125 * 42, 0.0), (118 * 42, 0.0), (140 * 42, 3.0), (110 * 42, -4.0)])
def test_search_finds_best_code(scale, skew):
    bench = LawBench(search.FIXED_UNITS, scale, skew)
    result = search.search(bench)
    units = search.FIXED_UNITS
    expected = min(range(32), key=lambda c: abs(measure.figure(scale / (units + c) + skew, scale / (units + c)) - 125))
    assert result.code == expected
    assert result.verify.code == expected
    assert len(bench.calls) <= 7
    assert len(set(bench.calls)) == len(bench.calls)


@pytest.mark.parametrize("scale", [100 * 42 + 13 * k for k in range(60)])
def test_search_brackets_the_target(scale):
    """Over delays from 100 to 178 ns at code 16 the pick is the code nearest 125 ns, with both
    codes beside it measured on the target's side."""
    bench = LawBench(search.FIXED_UNITS, scale)
    result = search.search(bench)
    delays = {c: scale / (search.FIXED_UNITS + c) for c in range(32)}
    expected = min(range(32), key=lambda c: abs(delays[c] - 125))
    assert result.code == expected
    assert len(bench.calls) <= 5
    if 0 < expected < 31:
        side = expected + 1 if delays[expected] > 125 else expected - 1
        assert side in bench.calls


def test_search_walks_when_prediction_is_off():
    bench = LawBench(4.0, 125 * 20 * 1.3)
    result = search.search(bench)
    expected = min(range(32), key=lambda c: abs(125 * 20 * 1.3 / (4 + c) - 125))
    assert result.code == expected


def test_predict_clamps():
    assert search.predict(16, 1000.0) == 31
    assert search.predict(16, 10.0) == 0
    assert search.predict(16, 125.0) == 16


def test_drawn_core_is_not_included_twice(tmp_path):
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(".subckt comparator INP INN OUT IB VDD VSS\n.ends\n")
    extracted = tmp_path / "extracted.spice"
    extracted.write_text("* extracted\n.SUBCKT usb_path INP INN VCM\n.ENDS\n")
    assert [path.name for path in search.levels_above(schematic)] == ["usb_path.spice", "demod.spice"]
    assert [path.name for path in search.levels_above(extracted)] == ["demod.spice"]


def test_aborted_transient_is_an_error():
    from trim.session import ABORTED
    assert ABORTED.search("doAnalyses: TRAN:  Timestep too small; time = 1.1e-06, timestep = 1.25e-21")
    assert ABORTED.search("tran simulation(s) aborted")
    assert not ABORTED.search("Reference value :  1.14817e-06")


SESSION_SCRIPT = """
import sys
from trim.session import Session
session = Session()
deck = sys.argv[1]
for trtol in (7, None):
    start = len(session.lines)
    session.load(deck, trtol)
    session.command("tran 1n 200n")
    print("|".join(line for line in session.lines[start:] if "trtol" in line))
"""


def test_session_keeps_trtol_only_when_asked():
    root = Path(__file__).resolve().parent.parent
    done = subprocess.run([sys.executable, "-c", SESSION_SCRIPT, str(CASES / "xspice_bridge.sp")],
                          cwd=root, capture_output=True, text=True, check=True)
    kept, default = done.stdout.strip().splitlines()
    assert "Override trtol to 7" in kept
    assert "Reducing trtol to 1" in default
