"""Repeatability of the trim measurement and settling after a code step, on the code the search
picks: a long record from its operating point and one after a step from the far end of the range."""

import sys

from . import measure, search
from .measure import WaveformError
from .session import SpiceError

PERIODS = 8


def readings(edges, kind):
    """Two-period readings, each the mean of two edges of a kind in a row, as the trim window takes them."""
    delays = [delay for _, name, delay in edges if name == kind]
    return [(a + b) / 2 for a, b in zip(delays, delays[1:])]


def main():
    try:
        header, netlist, folder = search.signoff_inputs()
        bench = search.TrimBench(header, netlist, search.logic_netlist(folder), folder)
        best, _ = search.pick(bench)
        code, previous = best.code, search.far_code(best.code)
        stop = search.TIN_FIRST_RISE + PERIODS * search.TIN_PERIOD
        print(f"code = {code}")

        bench.session.command(f"alterparam code={code}")
        bench.session.command("reset")
        bench.session.command(f"option temp={bench.temp}")
        bench.session.command(f"tran {search.STEP_TIME} {stop}")
        settled = measure.each_edge(*(bench.session.vector(name) for name in ("time", "v(tin)", "v(tout)")),
                                    bench.vdd, search.TIN_PERIOD, measure.trial_start(search.TIN_PERIOD),
                                    stop - search.TIN_PERIOD / 2)
        bench.session.command("destroy all")
        for edge, name, delay in settled:
            print(f"from the operating point, {name} at {edge * 1e6:.3f} us: {delay:.3f} ns")

        deck = bench.folder / "step_deck.sp"
        deck.write_text(bench.make_deck(bench.trim_header(), netlist, bench.logic, code, previous))
        bench.load(deck)
        bench.session.command(f"tran {search.STEP_TIME} {stop}")
        stepped = measure.each_edge(*(bench.session.vector(name) for name in ("time", "v(tin)", "v(tout)")),
                                    bench.vdd, search.TIN_PERIOD, search.VERIFY_STEP_AT,
                                    stop - search.TIN_PERIOD / 2)
        for edge, name, delay in stepped:
            print(f"after the step from code {previous}, {name} {(edge - search.VERIFY_STEP_AT) * 1e6:.3f} us "
                  f"after it: {delay:.3f} ns")

        # windows of the stepped record from the datasheet's settling time on
        wait = measure.CODE_SETTLE_TIME - 1e-9
        late = [e for e in stepped if e[0] - search.VERIFY_STEP_AT >= wait]
        worst = 0.0
        for kind in ("rise", "fall"):
            both = readings(settled, kind) + readings(late, kind)
            spread = max(both) - min(both)
            worst = max(worst, spread)
            print(f"repeatability_{kind}_ns = {spread:.3f}")
        print(f"repeatability_ns = {worst:.3f}")

        # the largest departure of an edge from the settled record's mean, by time after the step
        for kind in ("rise", "fall"):
            delays = [d for _, name, d in settled if name == kind]
            mean = sum(delays) / len(delays)
            early = [(e - search.VERIFY_STEP_AT, d - mean) for e, name, d in stepped if name == kind
                     and e > search.VERIFY_STEP_AT + search.TIN_PERIOD / 4]
            for after, off in early:
                print(f"{kind} {after * 1e6:.3f} us after the step: {off:+.3f} ns from settled")
    except (SpiceError, WaveformError) as error:
        print(f"trim.repeatability: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
