"""The model comparator's law in Python (as model/comparator.sv steps it) and its fit to transistor runs."""

import math
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from link import stimulus

STEP_NS = 0.2
# Leaks (ns, 0 is none) and floors (mV ns below the trip level) tried in the fit. A floor
# of NO_FLOOR with a leak makes the comparator a single-pole lag ahead of its trip level.
NO_FLOOR = 1e9
LEAKS_NS = [0.0, 300.0, 100.0, 50.0, 25.0, 12.0, 6.0, 3.0]
FLOORS_MV_NS = [0.0, 3.0, 10.0, 30.0, 100.0, NO_FLOOR]


class FitError(ValueError):
    pass


@dataclass
class Law:
    """Trip levels in mV at the comparator's own input, charges in mV ns, times in ns."""
    level_up: float
    level_down: float
    rise_charge: float
    fall_charge: float
    leak: float
    latch_rise: float
    latch_fall: float
    floor: float = 0.0

    @property
    def hysteresis(self):
        return (self.level_up - self.level_down) / 2

    @property
    def offset(self):
        return (self.level_up + self.level_down) / 2


def step_coefficients(leak, step=STEP_NS):
    """decay, level_share and ramp_share of one step, as in demod_comparator."""
    if leak <= 0:
        return 1.0, step, step / 2
    x = step / leak
    decay = math.exp(-x)
    if x < 1e-3:
        return decay, step * (1 - x / 2 + x * x / 6), step * (0.5 - x / 6 + x * x / 24)
    return decay, leak * (1 - decay), leak - leak * leak * (1 - decay) / step


def rest_charge(overdrive, leak, floor):
    """Charge held at a steady overdrive, as in demod_comparator."""
    if overdrive >= 0:
        return 0.0
    if leak <= 0:
        return -floor
    return max(-floor, overdrive * leak)


def outputs(time_ns, input_mv, law, start_ns, stop_ns, level=False, step=STEP_NS, first_only=False):
    """(time, rising) of each output edge of the comparator on a recorded input, from start to stop.

    The input is read by linear interpolation at the model's step, and the comparator starts
    in the given level at rest at its first value."""
    decay, level_share, ramp_share = step_coefficients(law.leak, step)
    count = int(math.floor((stop_ns - start_ns) / step + 1e-9))
    grid = start_ns + step * np.arange(count + 1)
    values = np.interp(grid, time_ns, input_mv) - law.offset
    hysteresis, floor = law.hysteresis, law.floor
    previous, edges = float(values[0]), []
    charge = rest_charge((-previous if level else previous) - hysteresis, law.leak, floor)
    for now, value in zip(grid[1:].tolist(), values[1:].tolist()):
        sign = -1.0 if level else 1.0
        start = sign * previous - hysteresis
        finish = sign * value - hysteresis
        updated = charge * decay + start * level_share + (finish - start) * ramp_share
        if updated < -floor:
            updated = -floor
        needed = law.fall_charge if level else law.rise_charge
        if updated >= needed:
            decided = now - step * (updated - needed) / (updated - charge) if updated > charge else now
            level = not level
            edges.append((decided + (law.latch_rise if level else law.latch_fall), level))
            if first_only:
                break
            updated = 0.0
        charge = updated
        previous = value
    return edges


def first_output(time_ns, input_mv, law, start_ns, stop_ns, rising):
    """Time of the first output edge of the given direction in a window, or None."""
    edges = outputs(time_ns, input_mv, law, start_ns, stop_ns, level=not rising, first_only=True)
    return edges[0][0] if edges else None


@dataclass
class Event:
    """One transistor answer used by the fit: a window of the input and the output time in it."""
    name: str
    rising: bool
    start_ns: float
    stop_ns: float
    output_ns: float
    slope: float = 0.0


def solve_direction(time_ns, input_mv, slow, ramp, step, law, rising, rounds=12, settled_ns=1e-3):
    """Level, charge and latch delay of one direction that put the model's answers on the three
    events: the slow ramp's trip, and the ramp and step answers.

    The slow ramp sets the level, the ramp against the step sets the charge (the step's answer
    is mostly latch delay), and the step sets the latch delay. The three are nearly independent,
    so a few rounds settle them."""
    sign = 1.0 if rising else -1.0

    def with_values(level, charge, latch):
        values = dict(law.__dict__)
        values["level_up" if rising else "level_down"] = level
        values["rise_charge" if rising else "fall_charge"] = charge
        values["latch_rise" if rising else "latch_fall"] = latch
        return Law(**values)

    def answer(candidate, event):
        found = first_output(time_ns, input_mv, candidate, event.start_ns, event.stop_ns, rising)
        return None if found is None else found - event.output_ns

    level = law.level_up if rising else law.level_down
    charge = law.rise_charge if rising else law.fall_charge
    latch = law.latch_rise if rising else law.latch_fall
    for _ in range(rounds):
        late = answer(with_values(level, charge, latch), slow)
        if late is None:
            raise FitError(f"the model gave no {slow.name} answer")
        level -= sign * late * slow.slope
        step_late = answer(with_values(level, charge, latch), step)
        ramp_late = answer(with_values(level, charge, latch), ramp)
        if step_late is not None and ramp_late is not None and max(abs(late), abs(step_late),
                                                                   abs(ramp_late)) < settled_ns:
            break

        def spread(trial):
            candidate = with_values(level, trial, latch)
            ramp_late, step_late = answer(candidate, ramp), answer(candidate, step)
            if ramp_late is None or step_late is None:
                return None
            return ramp_late - step_late

        low, high = 1e-4, 1.0
        low_spread = spread(low)
        if low_spread is None or low_spread > 0:
            raise FitError(f"{ramp.name} is not slower than {step.name} for any charge")
        while True:
            high_spread = spread(high)
            if high_spread is not None and high_spread > 0:
                break
            high *= 2
            if high > 1e3:
                raise FitError(f"no charge makes {ramp.name} as slow as measured against {step.name}")
        for _ in range(30):
            middle = math.sqrt(low * high)
            middle_spread = spread(middle)
            if middle_spread is not None and middle_spread <= 0:
                low = middle
            else:
                high = middle
        charge = math.sqrt(low * high)
        step_late = answer(with_values(level, charge, latch), step)
        if step_late is None:
            raise FitError(f"the model gave no {step.name} answer")
        latch -= step_late
        if latch < 0:
            raise FitError(f"the {step.name} answer needs a negative latch delay")
    return with_values(float(level), float(charge), float(latch))


def fit(time_ns, input_mv, events, trips, leak, floor=0.0):
    """The law at one leak and floor from the events of the comparator deck (slow_rise, slow_fall,
    ramp_rise, ramp_fall, step_rise, step_fall) and the measured trip levels (mV)."""
    up, down = trips
    law = Law(up, down, 1.0, 1.0, leak, events["step_rise"].output_ns - events["step_rise"].start_ns,
              events["step_fall"].output_ns - events["step_fall"].start_ns, floor)
    law.latch_rise = min(law.latch_rise, 8.0)
    law.latch_fall = min(law.latch_fall, 8.0)
    for _ in range(2):
        law = solve_direction(time_ns, input_mv, events["slow_rise"], events["ramp_rise"], events["step_rise"],
                              law, True)
        law = solve_direction(time_ns, input_mv, events["slow_fall"], events["ramp_fall"], events["step_fall"],
                              law, False)
    return law


@dataclass
class Case:
    """A short excursion past a trip level and back: whether and when the output flipped."""
    name: str
    rising: bool
    start_ns: float
    stop_ns: float
    output_ns: object


def case_outputs(time_ns, input_mv, law, cases):
    """The model's output time in each case's window (None where it did not flip)."""
    return [first_output(time_ns, input_mv, law, case.start_ns, case.stop_ns, case.rising) for case in cases]


def score(cases, answers):
    """Cases where the model and the transistors disagree on a flip, and the largest time difference."""
    mismatches, worst = 0, 0.0
    for case, answer in zip(cases, answers):
        if (case.output_ns is None) != (answer is None):
            mismatches += 1
        elif answer is not None:
            worst = max(worst, abs(answer - case.output_ns))
    return mismatches, worst


def best_fit(time_ns, input_mv, events, trips, excursion_time_ns, excursion_mv, cases, leaks=LEAKS_NS,
             floors=FLOORS_MV_NS):
    """The leak and floor whose fit reproduces the excursions best (fewest flips missed or added,
    then the smallest time difference), with its law and its answers."""
    best = None
    for leak, floor in ((leak, floor) for leak in leaks for floor in floors):
        if leak <= 0 and floor >= NO_FLOOR:
            continue
        try:
            law = fit(time_ns, input_mv, events, trips, leak, floor)
        except FitError:
            continue
        answers = case_outputs(excursion_time_ns, excursion_mv, law, cases)
        mismatches, worst = score(cases, answers)
        if best is None or (mismatches, worst) < best[0]:
            best = ((mismatches, worst), law, answers)
    if best is None:
        raise FitError("no leak and floor gave a law that meets the ramp, step and trip answers")
    return best[1], best[2]


# the model's own comparator

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "build/model/comparator_bench"


def read_outputs(path):
    """(time in ns, rising) of each output edge of a comparator bench run, which must have finished."""
    edges, stopped = [], False
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise FitError(f"cannot read the comparator bench's events {path}: {error.strerror}") from None
    for number, line in enumerate(lines, 1):
        words = line.split()
        try:
            if words[:1] == ["S"] and len(words) == 2:
                float(words[1])
                stopped = True
            elif len(words) == 3 and words[0] == "O" and words[2] in ("0", "1"):
                edges.append((float(words[1]), words[2] == "1"))
            else:
                raise ValueError(line)
        except ValueError:
            raise FitError(f"{path}:{number}: unreadable event '{line}'") from None
    if not stopped:
        raise FitError(f"{path}: no stop line, so the comparator bench did not finish")
    return edges


def bench_outputs(folder, name, law, time_ns, input_mv, step=STEP_NS):
    """Output edges of build/model/comparator_bench on a recorded input, over the whole record."""
    if not BENCH.exists():
        raise FitError(f"{BENCH} is missing: run make first")
    folder = Path(folder)
    source = stimulus.write_pwl(folder / f"comparator_{name}.pwl",
                                zip((np.asarray(time_ns) * 1e-9).tolist(), (np.asarray(input_mv) * 1e-3).tolist()))
    events = folder / f"comparator_{name}.events"
    events.unlink(missing_ok=True)
    arguments = [str(BENCH), f"+input={source}", f"+events={events}", f"+stop_ns={float(time_ns[-1]) - 1.0:.6f}",
                 f"+step_ns={step:g}", f"+hysteresis_mv={law.hysteresis:.6g}", f"+offset_mv={law.offset:.6g}",
                 f"+rise_charge_mv_ns={law.rise_charge:.6g}", f"+fall_charge_mv_ns={law.fall_charge:.6g}",
                 f"+leak_ns={law.leak:.6g}", f"+floor_mv_ns={law.floor:.6g}", f"+latch_rise_ns={law.latch_rise:.6g}",
                 f"+latch_fall_ns={law.latch_fall:.6g}"]
    done = subprocess.run(arguments, capture_output=True, text=True)
    (folder / f"comparator_{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise FitError(f"comparator bench on {name} exited with {done.returncode}")
    return read_outputs(events)


def first_in(edges, rising, start_ns, stop_ns):
    found = [t for t, edge in edges if edge == rising and start_ns <= t < stop_ns]
    return found[0] if found else None


def agreement(events, deck_edges, cases, excursion_edges, label=""):
    """The model comparator's answers against the transistors' on the characterisation decks.

    The slow ramps are compared as trip levels (mV), the fast ramps, steps and excursions as
    output times (ns). A case where one flipped and the other did not is a mismatch."""
    trip_error, answer_error, mismatches = 0.0, 0.0, 0
    for event in events.values():
        found = first_in(deck_edges, event.rising, event.start_ns, event.stop_ns)
        if found is None:
            mismatches += 1
            print(f"{label}comparator {event.name}: transistors {event.output_ns:.2f} ns, model none")
            continue
        if event.name.startswith("slow"):
            trip_error = max(trip_error, abs(found - event.output_ns) * event.slope)
        else:
            answer_error = max(answer_error, abs(found - event.output_ns))
    for case in cases:
        found = first_in(excursion_edges, case.rising, case.start_ns, case.stop_ns)
        spice = "none" if case.output_ns is None else f"{case.output_ns - case.start_ns:.2f} ns"
        model = "none" if found is None else f"{found - case.start_ns:.2f} ns"
        print(f"{label}excursion {case.name}: transistors {spice}, model {model} after the excursion starts")
        if (found is None) != (case.output_ns is None):
            mismatches += 1
        elif found is not None:
            answer_error = max(answer_error, abs(found - case.output_ns))
    return {"comparator_cases": len(events) + len(cases), "comparator_case_mismatches": mismatches,
            "comparator_trip_error_mv": trip_error, "comparator_answer_error_ns": answer_error}
