import subprocess
import sys
from pathlib import Path

import pytest

from trim import measure, search
from trim.session import SpiceError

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

    def edges(self, code):
        base = self.scale / (self.fixed_units + code)
        return base + self.skew_ns, base

    def measure(self, code):
        self.calls.append(code)
        return search.Trial(code, *self.edges(code))

    def verify(self, code, previous):
        return search.Trial(code, *self.edges(code))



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


class CurveBench:
    """Delay a + b / I(code), with I short by msb_short units from code 16 on (the MSB's carry)
    and the rising edge slower by skew_ns."""

    def __init__(self, at16_ns, fixed_ns=0.0, msb_short=0.0, skew_ns=0.0):
        self.fixed_ns, self.msb_short, self.skew_ns, self.calls = fixed_ns, msb_short, skew_ns, []
        self.scale = (at16_ns - fixed_ns) * self.units(16)

    def units(self, code):
        return search.FIXED_UNITS + code - (self.msb_short if code >= 16 else 0.0)

    def edges(self, code):
        base = self.fixed_ns + self.scale / self.units(code)
        return base + self.skew_ns, base

    def measure(self, code):
        self.calls.append(code)
        return search.Trial(code, *self.edges(code))

    def verify(self, code, previous):
        return search.Trial(code, *self.edges(code))

    def nearest(self):
        return min(range(32), key=lambda c: abs(measure.figure(*self.edges(c)) - 125))


CURVES = [(at16, fixed, short / 10, skew) for at16 in range(95, 181, 5) for fixed in (0, 20, 40)
          for short in range(0, 10, 3) for skew in (-5, 0, 5)]


@pytest.mark.parametrize("at16, fixed, short, skew", CURVES)
def test_search_picks_the_nearest_code(at16, fixed, short, skew):
    """Monotonic curves, the MSB up to 0.9 units short: the pick is the code nearest 125 ns, in
    at most 8 transients, none repeated. Some curves do not reach 125 ns +-3%, so the pick is
    tested without its verify."""
    bench = CurveBench(at16, fixed, short, skew)
    best, _ = search.pick(bench)
    assert best.code == bench.nearest()
    assert len(bench.calls) <= 8
    assert len(set(bench.calls)) == len(bench.calls)


def test_search_cost_over_the_curves():
    """Over all the curves above: at most 6 transients a search and under 3.7 on average."""
    counts = []
    for curve in CURVES:
        bench = CurveBench(*curve)
        search.pick(bench)
        counts.append(len(bench.calls))
    assert max(counts) <= 6
    assert sum(counts) / len(counts) < 3.7


def test_search_finds_a_step_back_at_the_msb():
    """1.5 units short from code 16 on: 124.46 ns at 15, 126.00 at 16 and 122.96 at 17. The
    bracket closes on 16 and 17, and the neighbour walk finds 15."""
    bench = CurveBench(126.0, msb_short=1.5)
    assert search.search(bench).code == 15


def test_walk_skips_the_even_code_below_an_odd_best_reading_slow():
    """Code 7 reads 125.4 ns on both edges: code 6 differs from it by the LSB unit alone, so it
    reads slower and is not measured."""
    bench = LawBench(search.FIXED_UNITS, 125.4 * (search.FIXED_UNITS + 7))
    result = search.search(bench)
    assert result.code == 7
    assert 6 not in bench.calls


def test_walk_skips_the_odd_code_above_an_even_best_reading_fast():
    """Code 22 reads 124.6 ns on both edges: code 23 differs from it by the LSB unit alone, so
    it reads faster and is not measured."""
    bench = LawBench(search.FIXED_UNITS, 124.6 * (search.FIXED_UNITS + 22))
    result = search.search(bench)
    assert result.code == 22
    assert 23 not in bench.calls


def test_walk_measures_a_neighbour_across_a_carry():
    """Code 15 reads above the target and 16 is 1.5 units short: 16 is across the MSB's carry,
    so it is measured, whatever 15 reads."""
    bench = CurveBench(126.0, msb_short=1.5)
    assert search.search(bench).code == 15
    assert {14, 16} <= set(bench.calls)


@pytest.mark.parametrize("code, rise, fall, worse", [
    (7, 125.4, 125.1, {6}), (7, 125.4, 124.9, set()), (22, 124.6, 124.8, {23}), (22, 125.1, 124.8, set()),
    (15, 126.0, 126.0, {14}), (16, 124.0, 124.0, {17})])
def test_provably_worse_only_within_an_lsb_step(code, rise, fall, worse):
    """Only the neighbour reached by the LSB unit alone, and only when both edges sit on the side
    it moves away from."""
    best = search.Trial(code, rise, fall)
    assert {c for c in (code - 1, code + 1) if search.provably_worse(best, c, 125.0)} == worse


def test_search_on_the_extracted_law_takes_few_transients():
    for at16 in (104.0, 121.9, 140.0):
        bench = CurveBench(at16)
        search.search(bench)
        assert len(bench.calls) <= 5


def test_search_walks_when_prediction_is_off():
    bench = LawBench(4.0, 125 * 20 * 1.3)
    result = search.search(bench)
    expected = min(range(32), key=lambda c: abs(125 * 20 * 1.3 / (4 + c) - 125))
    assert result.code == expected


class VerifyBench(LawBench):
    """A law bench whose verify reading is off its trial by rise_off_ns and fall_off_ns."""

    def __init__(self, scale, rise_off_ns=0.0, fall_off_ns=0.0):
        super().__init__(search.FIXED_UNITS, scale)
        self.rise_off_ns, self.fall_off_ns, self.verified = rise_off_ns, fall_off_ns, []

    def verify(self, code, previous):
        self.verified.append((code, previous))
        rise, fall = self.edges(code)
        return search.Trial(code, rise + self.rise_off_ns, fall + self.fall_off_ns)


def test_verify_that_agrees_passes():
    """Code 15 reads 124.8 ns; the verify, stepped from code 31, reads 0.03 ns longer."""
    bench = VerifyBench(124.8 * (search.FIXED_UNITS + 15), 0.03, -0.01)
    result = search.search(bench)
    assert result.code == 15
    assert bench.verified == [(15, 31)]
    assert result.trial.delay_ns == pytest.approx(124.8)
    assert result.verify.rise_ns == pytest.approx(124.83)
    assert result.difference_ns == pytest.approx(0.03)
    assert 15 in bench.calls and bench.calls.count(15) == 1


@pytest.mark.parametrize("rise_off, fall_off", [(0.09, 0.0), (0.0, -0.09), (0.5, 0.5)])
def test_verify_that_disagrees_fails(rise_off, fall_off):
    bench = VerifyBench(124.8 * (search.FIXED_UNITS + 15), rise_off, fall_off)
    assert search.REPEATABILITY_NS < 0.09
    with pytest.raises(search.VerifyError, match="over the .* repeatability"):
        search.search(bench)


@pytest.mark.parametrize("at_end_ns, code", [(130.0, 31), (119.0, 0)])
def test_verify_outside_the_band_fails(at_end_ns, code):
    """A part whose range ends short of 125 ns +-3%: the verify agrees with its trial and still
    fails."""
    bench = VerifyBench(at_end_ns * (search.FIXED_UNITS + code))
    with pytest.raises(search.VerifyError, match="outside 121.25 to 128.75 ns"):
        search.search(bench)
    assert bench.verified == [(code, search.far_code(code))]


def test_verify_at_the_band_edge_passes():
    bench = VerifyBench(128.7 * (search.FIXED_UNITS + 31))
    assert search.search(bench).verify.delay_ns == pytest.approx(128.7)


def test_far_code():
    assert [search.far_code(code) for code in (0, 7, 15, 16, 22, 31)] == [31, 31, 31, 0, 0, 0]


def test_verify_window_opens_after_the_settling_time():
    """The code steps with TIN's first rise and every edge before the window reads 0.9 ns long.
    A trial's window would read the fall long; the verify's reads the settled edges."""
    time, tin, tout = measure.load(CASES / "delay_verify_settling.csv")
    assert time[-1] == pytest.approx(search.VERIFY_STOP)
    first_edge = search.VERIFY_START + measure.WINDOW_LEAD * PERIOD
    assert first_edge - search.VERIFY_STEP_AT == pytest.approx(measure.CODE_SETTLE_TIME)
    assert measure.edge_delays(time, tin, tout, VDD, PERIOD)[1] == pytest.approx(126.1, abs=0.05)
    rise, fall = measure.edge_delays(time, tin, tout, VDD, PERIOD, search.VERIFY_START)
    assert rise == pytest.approx(124.6, abs=0.05)
    assert fall == pytest.approx(125.2, abs=0.05)


def test_longest_delay_fits_the_verify_record():
    time, tin, tout = measure.load(CASES / "delay_verify_longest.csv")
    rise, fall = measure.edge_delays(time, tin, tout, VDD, PERIOD, search.VERIFY_START)
    assert rise == pytest.approx(217.0, abs=0.05)
    assert fall == pytest.approx(211.0, abs=0.05)


def test_verify_deck_steps_every_pin():
    _, held = search.code_pins(15)
    _, stepped = search.code_pins(15, 31)
    assert "pwl" not in held
    start, end = f"{search.VERIFY_STEP_AT:g}", f"{search.VERIFY_STEP_AT + search.PIN_EDGE:g}"
    for bit in range(5):
        level, after = f"{{vdd*p{bit}}}", f"{{vdd*b{bit}}}"
        assert f"vt{bit} nt{bit} 0 pwl(0 {level} {start} {level} {end} {after})" in stepped


def test_logic_netlist_names_the_library_of_its_own_tree(tmp_path, monkeypatch):
    built = tmp_path / "build/logic"
    built.mkdir(parents=True)
    (built / "demod_logic_cosim.so").write_bytes(b"")
    (built / "demod_logic_cosim.spice").write_text(
        '.model logic_core d_cosim(simulation="build/logic/demod_logic_cosim.so" delay=150e-12)\n')
    folder = tmp_path / "run"
    folder.mkdir()
    monkeypatch.setattr(search, "ROOT", tmp_path)
    written = search.logic_netlist(folder)
    assert written.parent == folder
    assert f'simulation="{built / "demod_logic_cosim.so"}"' in written.read_text()


@pytest.mark.parametrize("line, message", [
    ('simulation="/elsewhere/build/logic/demod_logic_cosim.so"', "absolute path"),
    ('simulation="build/logic/other.so"', "other.so is missing"),
    ("no library", "0 co-simulation libraries"),
])
def test_logic_netlist_refuses_a_library_it_cannot_resolve(tmp_path, monkeypatch, line, message):
    built = tmp_path / "build/logic"
    built.mkdir(parents=True)
    (built / "demod_logic_cosim.spice").write_text(f".model logic_core d_cosim({line})\n")
    monkeypatch.setattr(search, "ROOT", tmp_path)
    with pytest.raises(SpiceError, match=message):
        search.logic_netlist(tmp_path)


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


def test_each_edge_reads_the_settling_edge_by_edge():
    time, tin, tout = measure.load(CASES / "delay_verify_settling.csv")
    edges = measure.each_edge(time, tin, tout, VDD, PERIOD, 0.0, 4.0e-6)
    assert [name for _, name, _ in edges[:4]] == ["rise", "fall", "rise", "fall"]
    for edge, name, delay in edges:
        settled = 124.6 if name == "rise" else 125.2
        assert delay == pytest.approx(settled + (0.9 if edge < 2.25e-6 else 0.0), abs=0.01)


def test_repeatability_readings_pair_edges_of_a_kind():
    from trim import repeatability
    edges = [(1.0, "fall", 125.0), (1.5, "rise", 124.0), (2.0, "fall", 125.2), (2.5, "rise", 124.1),
             (3.0, "fall", 125.1)]
    assert repeatability.readings(edges, "fall") == pytest.approx([125.1, 125.15])
    assert repeatability.readings(edges, "rise") == pytest.approx([124.05])
