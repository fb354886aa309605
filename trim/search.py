"""Trim search: measure code 16, predict, close a bracket around the target, take the best
code once both its neighbours are measured or provably worse, then program it again and verify."""

import os
import re
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import measure
from .session import Session, SpiceError

ROOT = Path(__file__).resolve().parent.parent
MIDDLE_CODE = 16
CODES = range(32)

# Delay follows 1/(I0 + code Iunit), and the DAC's fixed share I0 is 26 units.
FIXED_UNITS = 26.0

TIN_PERIOD = 1e-6
TIN_FIRST_RISE = 0.5e-6
# the last measured edge's answer may come up to half a period later
STOP_TIME = measure.trial_start(TIN_PERIOD) + (measure.MEASURED_PERIODS + measure.WINDOW_LEAD) * TIN_PERIOD
STEP_TIME = 1e-9
PIN_EDGE = 2e-9

# The verify steps the code with TIN's first rise, so that its first measured edge, a TIN rise,
# comes exactly the settling time later.
VERIFY_STEP_AT = TIN_FIRST_RISE
VERIFY_START = VERIFY_STEP_AT + measure.CODE_SETTLE_TIME - measure.WINDOW_LEAD * TIN_PERIOD
VERIFY_STOP = VERIFY_START + (measure.MEASURED_PERIODS + measure.WINDOW_LEAD) * TIN_PERIOD
# Two-period readings of a settled code, in a record from its operating point and in one after a
# step, spread over 0.032, 0.074 and 0.055 ns at tt, ss_cold and ff_hot, all on the rising edge
# (python3 -m trim.repeatability), because the solver's time points fall differently on each
# edge. A verify further than that from its trial fails.
REPEATABILITY_NS = 0.08
# In test mode the logic is held in reset and its outputs never move, so ngspice's cut of trtol
# to 1 for its bridges only adds time points. At the default of 7 the delay reads within 0.15 ns
# of a tighter reference, as at 1 (doc/failures.rst).
TEST_MODE_TRTOL = 7
TRIM_VDD = 1.2
TRIM_TEMP = 27.0


def predict(code, delay_ns, target_ns=measure.TARGET_NS):
    estimate = (FIXED_UNITS + code) * delay_ns / target_ns - FIXED_UNITS
    return int(min(max(round(estimate), CODES[0]), CODES[-1]))


def corner_header(text, vdd, temp):
    """The corner's header at another supply and temperature."""
    lines = []
    for line in text.splitlines():
        if re.match(r"\s*\.temp\b", line, re.I) or re.match(r"\s*\.param\s+vdd\s*=", line, re.I):
            continue
        lines.append(line)
    return "\n".join(lines + [f".temp {temp}", f".param vdd={vdd}"])


def levels_above(netlist, top=None):
    """The hand-written levels above the listed cells.

    Once usb_path is drawn, signoff's netlist holds its extraction, and the schematic must not
    define it a second time."""
    text = Path(netlist).read_text()
    levels = [] if re.search(r"^\s*\.subckt\s+usb_path\b", text, re.I | re.M) else [ROOT / "circuits/usb_path.spice"]
    return levels + [top or ROOT / "circuits/demod.spice"]


def bit_params(name, prefix):
    return "\n".join(f".param {prefix}{i}={{floor({name}/{2 ** i})-2*floor({name}/{2 ** (i + 1)})}}" for i in range(5))


def code_pins(code, previous=None):
    """TRIM[4:0] behind 1 kOhm. With previous, the pins hold that code through the operating point
    and step to code at VERIFY_STEP_AT."""
    params = f".param code={code}\n{bit_params('code', 'b')}"
    if previous is None:
        levels = [f"{{vdd*b{i}}}" for i in range(5)]
    else:
        params += f"\n.param previous={previous}\n{bit_params('previous', 'p')}"
        levels = [f"pwl(0 {{vdd*p{i}}} {VERIFY_STEP_AT:g} {{vdd*p{i}}} {VERIFY_STEP_AT + PIN_EDGE:g} {{vdd*b{i}}})"
                  for i in range(5)]
    drivers = "\n".join(f"vt{i} nt{i} 0 {level}\nrt{i} nt{i} trim{i} 1k" for i, level in enumerate(levels))
    return params, drivers


def test_mode_deck(header, netlist, logic, code, previous=None):
    includes = "\n".join(f".include {path}" for path in levels_above(netlist))
    params, drivers = code_pins(code, previous)
    return f"""* delay trim in test mode
{header}
{params}
.include {netlist}
.include {logic}
{includes}

vsup vdd 0 {{vdd}}
iref vdd iref {{iref}}
ciref iref 0 1p
rcoil inp inn 25
xdut vdd 0 inp inn iref trim0 trim1 trim2 trim3 trim4 test tin tout rst_n bclk data demod

* pins behind 1 kOhm, 2 ns edges
vtest ntest 0 {{vdd}}
rtest ntest test 1k
vtin ntin 0 pulse(0 {{vdd}} 0.5u 2n 2n 498n 1u)
rtin ntin tin 1k
vrst nrst 0 0
rrst nrst rst_n 1k
{drivers}
ctout tout 0 50f
cbclk bclk 0 50f
cdata data 0 50f
.end
"""


def core_deck(header, netlist, logic, code, previous=None):
    """usb_path alone in test mode, fed as the macro feeds it: half IREF into each bias line."""
    params, drivers = code_pins(code, previous)
    return f"""* delay trim of the core alone in test mode
{header}
{params}
.include {netlist}

vsup vdd 0 {{vdd}}
iref vdd nref {{0.5*iref}}
cref nref 0 1p
xnr nref nref 0 0 sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnu ibu nref 0 0 sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnd ibd nref 0 0 sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnos ios ios 0 0 sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
cbias1 ibu 0 20f
cbias2 ibd 0 20f

* inputs idle at VCM through the coil's resistance
vcm vcm 0 0.3
rinp inp vcm 12.6
rinn inn vcm 12.6

xdut inp inn vcm ibu ibd test tin trim0 trim1 trim2 trim3 trim4 usbd tout ios vdd 0 usb_path

* pins behind 1 kOhm, 2 ns edges
vtest ntest 0 {{vdd}}
rtest ntest test 1k
vtin ntin 0 pulse(0 {{vdd}} 0.5u 2n 2n 498n 1u)
rtin ntin tin 1k
{drivers}
cusbd usbd 0 20f
ctout tout 0 50f
.end
"""


@dataclass
class Trial:
    code: int
    rise_ns: float
    fall_ns: float

    @property
    def delay_ns(self):
        return measure.figure(self.rise_ns, self.fall_ns)


class VerifyError(SpiceError):
    pass


@dataclass
class Result:
    """The picked code with its trial and the verify reading of that code programmed again."""
    code: int
    trial: Trial
    verify: Trial
    trials: list = field(default_factory=list)
    # CPU seconds of the trials and of the verify, ngspice included
    cpu_s: tuple = (0.0, 0.0)

    @property
    def difference_ns(self):
        return max(abs(self.verify.rise_ns - self.trial.rise_ns), abs(self.verify.fall_ns - self.trial.fall_ns))

    def check(self, target_ns=measure.TARGET_NS):
        readings = (f"code {self.code}: verify rise {self.verify.rise_ns:.3f} ns, fall {self.verify.fall_ns:.3f} ns, "
                    f"trial rise {self.trial.rise_ns:.3f} ns, fall {self.trial.fall_ns:.3f} ns")
        if self.difference_ns > REPEATABILITY_NS:
            raise VerifyError(f"{readings}: {self.difference_ns:.3f} ns apart, over the "
                              f"{REPEATABILITY_NS} ns repeatability")
        low, high = measure.band(target_ns)
        if not low <= self.verify.delay_ns <= high:
            raise VerifyError(f"{readings}: verify reads {self.verify.delay_ns:.3f} ns, outside "
                              f"{low:.2f} to {high:.2f} ns")


def far_code(code):
    """The end of the range farther from code, for the largest step that a tester can make."""
    return CODES[-1] if code - CODES[0] < CODES[-1] - code else CODES[0]


class TrimBench:
    """Test-mode measurements of one part in one ngspice session."""

    def __init__(self, header_text, netlist, logic, folder, make_deck=test_mode_deck):
        self.folder = Path(folder)
        self.header_text = header_text
        self.netlist, self.logic, self.make_deck = netlist, logic, make_deck
        self.session = Session(self.folder / "trim_ngspice.log")
        self.deck = self.folder / "trim_deck.sp"
        self.deck.write_text(make_deck(self.trim_header(), netlist, logic, MIDDLE_CODE))
        self.load(self.deck)
        self.vdd, self.temp = TRIM_VDD, TRIM_TEMP

    def trim_header(self):
        return corner_header(self.header_text, TRIM_VDD, TRIM_TEMP)

    def load(self, deck):
        self.session.load(deck, TEST_MODE_TRTOL)
        self.loaded = deck

    def measure_at(self, code, vdd, temp):
        """The picked code at another supply and temperature, from a deck written for them.

        Stepping the supply and temperature of the loaded circuit left the transient's operating
        point at ss, -20 C and 1.08 V to a solver that lost it, and so did a fresh transient at
        those conditions; an operating point found first by source stepping lets the
        transient's own converge from it (doc/failures.rst)."""
        deck = self.folder / "measure_deck.sp"
        deck.write_text(self.make_deck(corner_header(self.header_text, vdd, temp), self.netlist, self.logic, code))
        self.load(deck)
        self.vdd, self.temp = vdd, temp
        self.session.command("op")
        return self.run(code)

    def measure(self, code):
        if self.loaded != self.deck:
            self.load(self.deck)
            self.vdd, self.temp = TRIM_VDD, TRIM_TEMP
        # reset restores the deck's .temp, so the temperature is set after it
        self.session.command(f"alterparam code={code}")
        self.session.command("reset")
        self.session.command(f"option temp={self.temp}")
        return self.run(code)

    def verify(self, code, previous):
        """code programmed as a tester would: the part runs at previous from its operating point,
        the pins step to code, and the window opens once the settling time has passed."""
        deck = self.folder / "verify_deck.sp"
        deck.write_text(self.make_deck(self.trim_header(), self.netlist, self.logic, code, previous))
        self.load(deck)
        self.vdd, self.temp = TRIM_VDD, TRIM_TEMP
        return self.run(code, VERIFY_STOP, VERIFY_START)

    def run(self, code, stop=STOP_TIME, start=None):
        self.session.command(f"tran {STEP_TIME} {stop}")
        rise, fall = measure.edge_delays(self.session.vector("time"), self.session.vector("v(tin)"),
                                         self.session.vector("v(tout)"), self.vdd, TIN_PERIOD, start)
        self.session.command("destroy all")
        return Trial(code, rise, fall)


def next_code(trials, below, above, target_ns):
    """A code strictly inside the bracket (below, above). With both ends measured, where the line
    through them in 1/delay, which the DAC's current makes linear in the code, meets the target,
    or the middle if that falls outside; with one end open, the DAC law from the nearest trial."""
    if below >= CODES[0] and above <= CODES[-1]:
        (c0, g0), (c1, g1) = [(c, 1.0 / trials[c].delay_ns) for c in (below, above)]
        estimate = round(c0 + (1.0 / target_ns - g0) * (c1 - c0) / (g1 - g0))
        return estimate if below < estimate < above else (below + above) // 2
    nearest = min(trials.values(), key=lambda t: abs(t.delay_ns - target_ns))
    return min(max(predict(nearest.code, nearest.delay_ns, target_ns), below + 1), above - 1)


def provably_worse(best, code, target_ns):
    """Whether a neighbour of the best trial reads farther from the target without a transient.
    Between an even code and the odd code above it only the DAC's LSB unit switches, with no
    carry, so both edges get faster from the even code to the odd one. Below an odd best code
    whose edges both read at or above the target, the even code reads slower still; above an
    even best code whose edges both read at or below it, the odd code reads faster still."""
    edges = (best.rise_ns, best.fall_ns)
    if code == best.code - 1 and best.code % 2 == 1:
        return min(edges) >= target_ns
    if code == best.code + 1 and best.code % 2 == 0:
        return max(edges) <= target_ns
    return False


def pick(bench, target_ns=measure.TARGET_NS):
    """The delay falls as the code rises. The search closes a bracket of two adjacent codes, one
    reading above the target and one at or below it (or an end of the range), then measures the
    neighbours of the best code until both are measured or provably worse, so a step back at a
    DAC carry next to the bracket is still found. For a delay monotonic in the code the pick is
    the code nearest the target over all 32. Returns the best trial and every trial by code."""
    trials = {}

    def trial(code):
        if code not in trials:
            trials[code] = bench.measure(code)
        return trials[code]

    code = predict(MIDDLE_CODE, trial(MIDDLE_CODE).delay_ns, target_ns)
    while True:
        trial(code)
        slow = [c for c, t in trials.items() if t.delay_ns > target_ns]
        fast = [c for c, t in trials.items() if t.delay_ns <= target_ns]
        # the bracket's ends, each open past the end of the range where no trial lies on that side
        below = max(slow) if slow else CODES[0] - 1
        above = min(fast) if fast else CODES[-1] + 1
        if above - below == 1:
            break
        code = next_code(trials, below, above, target_ns)

    while True:
        best = min(trials.values(), key=lambda t: abs(t.delay_ns - target_ns))
        missing = [c for c in (best.code - 1, best.code + 1)
                   if c in CODES and c not in trials and not provably_worse(best, c, target_ns)]
        if not missing:
            break
        trial(missing[0])

    return best, sorted(trials.values(), key=lambda t: t.code)


def search(bench, target_ns=measure.TARGET_NS):
    """Pick a code, then program it from the far end of the range and check the reading against
    its trial and the band. A failed verify raises VerifyError, which stops the bench."""
    start = time.process_time()
    best, trials = pick(bench, target_ns)
    picked = time.process_time()
    result = Result(best.code, best, bench.verify(best.code, far_code(best.code)), trials)
    result.cpu_s = (picked - start, time.process_time() - picked)
    result.check(target_ns)
    return result


def signoff_inputs():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = os.environ["SIGNOFF_DIR"]
    except KeyError as missing:
        raise SpiceError(f"{missing.args[0]} is not set: run through signoff") from None
    return header, netlist, folder


LIBRARY = re.compile(r'simulation="([^"]*)"')


def logic_netlist(folder):
    """The co-simulation netlist, written into the run folder with its library under this tree.

    make names the library relative to the project's root, so that a copy of the tree, such as
    the one signoff plants a fault in, loads the library it built and never the original's."""
    built = ROOT / "build/logic/demod_logic_cosim.spice"
    if not built.exists():
        raise SpiceError(f"{built} is missing: run make first")
    text = built.read_text()
    names = LIBRARY.findall(text)
    if len(names) != 1:
        raise SpiceError(f"{built} names {len(names)} co-simulation libraries, 1 expected")
    if Path(names[0]).is_absolute():
        raise SpiceError(f"{built} names its library by an absolute path: run make first")
    library = ROOT / names[0]
    if not library.is_file():
        raise SpiceError(f"{library} is missing: run make first")
    path = Path(folder) / built.name
    path.write_text(LIBRARY.sub(lambda _: f'simulation="{library}"', text))
    return path
