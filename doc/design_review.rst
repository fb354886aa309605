Design review
=============

The architecture was reviewed before any circuit was designed. Reviewers who had no part
in the plan read the requirements and the plan and worked concrete cases through it. A
second reading of the plan and the specification added cases 9 and 10, and case 11 was
found while the logic was designed. Severity is serious where the case loses bits or
breaks a row of the specification, and moderate where it only narrows a margin. The
failing cases were worked by reading the plan and evaluating its equations, and their
figures come from that reading. Figures in the last column name the run that gave them. A case that is not yet covered is listed in
``signoff/pending`` or marked open here.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The coil turns a reversal into a step near a carrier peak, the low-pass
       comparator then trips late on its ramp while the high-pass one answers the step
       at once, so the true XOR pulse is 65 to 76 ns at tt and shorter at ss_cold, and a
       60 ns deglitcher passes runts or nothing.
     - serious
     - The timing budget is a two-sided window with every error on both sides. The
       deglitch threshold is 47 to 48 ns (``edge_threshold``) and tracks the delay's
       trimmed current. The comparator should answer within 10 ns of its trip, which it
       does not yet (``doc/failures.rst``).
     - ``link`` prints the shortest true pulse, the widest glitch and the narrowest EDGE
       at every corner in CI.
   * - 2
     - A hold-off of one carrier cycle after acceptance hides the next bit's EDGE in a
       run of ones, so the preamble decodes as 1, 0, 1, 0.
     - serious
     - The capture flop is cleared while the first synchroniser stage is high and is
       re-armed when the second accepts it. There is no hold-off, and a second EDGE
       before acceptance merges with the first.
     - ``make check-rtl`` (runs of ones in both reversal orders, a second EDGE 145 ns
       later, a long run of zeros, reset in mid-bit). A copy of the logic with a
       one-cycle hold-off failed it with 24 failures, in a run made once while the logic
       was designed; its planted fault is pending. ``link`` at every corner.
   * - 3
     - A starving current fixed by IREF makes the delay follow VDD by about 10%, and cold
       low supply stacks with ss to about -24%, outside the +-15% row.
     - serious
     - Only the pull-downs are starved and each node is sensed by a weak PMOS that trips
       near its zero-TC point, about 0.6 V below VDD.
     - ``delay_pvt`` at its twelve points (``trimmed_delay_pvt``).
   * - 4
     - Noise was left out of the window. The high-pass path carries 2.55 mV of the 3 mV
       rms, a glitch jitters by 6.8 ns rms, and 2000 bits hold about 8000 glitches.
     - serious
     - Noise on both sides of the window. The levers are better delay compensation,
       matched step and ramp answers, a matched bandwidth limit in both comparators and
       an edge window in the logic once locked.
     - The model rows (``model_carrier_low``, ``model_carrier_high``), not built yet and
       pending.
   * - 5
     - A counter on CARRIER rises cannot put BCLK half a bit after the boundary, since
       reversals add or drop half a carrier cycle.
     - moderate
     - BCLK rises on the first CARRIER rise after acceptance and on every second rise
       after that, and DATA is set at acceptance, at least 90 ns before that edge.
     - ``link`` counts a bit window with no BCLK or two as an error. ``make check-rtl``
       checks the setup time (250 ns at least).
   * - 6
     - The kit's R and C corners move omega-tau from 0.82 to 1.20, splitting the two
       paths to 32 and 38 mV, which the delay trim cannot see.
     - moderate
     - The weaker path sets the hysteresis and the comparator's speed.
     - ``link`` at ss_cold and ff_hot.
   * - 7
     - A trim search of 33 transients, repeated by about 34 bench runs, doubles the CI
       time.
     - moderate
     - The search measures code 16, predicts the code, tries it and its neighbours to
       +-2 and verifies the pick, in one ngspice session.
     - ``tests/test_trim.py`` holds a search to eight measurements or fewer.
   * - 8
     - The delay DAC's range targets contradicted each other.
     - moderate
     - Step under 4%, and 125 ns reachable at 1.2 V and 27 C at every process corner with
       three codes to spare at either end.
     - ``trim_range`` and ``trim_accuracy`` at every corner.
   * - 9
     - Comparator offsets of +4 and -4 mV, one sigma each and allowed by the offset row,
       move the low-pass and high-pass edges 18 ns apart on a 0.44 mV/ns slope, so the
       widest glitch grows from about 31 to 49 ns at tt and passes a 45 ns threshold once
       3 mV of noise is added. No bench ran the link with offset.
     - serious
     - The offset difference of the pair belongs on both sides of the window, and the
       model and link benches must run with the pair's offset at plus and minus 3 sigma.
     - ``make study-offset`` (outside CI, tt, code 16, no noise): with +4 and -4 mV the
       widest glitch grows from 1.8 to 22.0 ns and the narrowest EDGE falls from 15.9 to
       3.7 ns, with -4 and +4 mV to 21.7 and 2.3 ns, with +5.2 and -5.2 mV (3 sigma of the
       difference, from 2.43 mV sigma in ``offset``) to 28.1 and 21.9 ns. All three
       recovered the 64 bits. The glitch side then keeps 19 to 25 ns against the 29 ns
       that noise needs, so the case holds. The runs with noise are pending with the
       model rows.
   * - 10
     - At ss_cold with the carrier 5% low the window is closed by about 18 ns, not 6:
       the delay drift is 11 ns, and the one-shot's 5% and half a trim step are missing.
     - serious
     - The window needs a figure for every remedy, and the noisy model must run at every
       corner before the core is drawn.
     - ``link`` prints both sides of the window at every corner in CI. ``make
       study-carrier`` (outside CI, no noise) ran the link with the carrier at -5% and
       +5%: 0 errors at every corner, with the true pulse at least 58.3 ns and the widest
       glitch 13.4 ns (ss_cold, -5%) against the threshold of 47 to 48 ns. Adding the 13 ns that
       noise needs on the true side leaves 45.3 ns, so the case holds at ss_cold by about
       2 ns, before the trimmed delay's drift over temperature. The second XOR pulse of a
       reversal (about 43 ns) also sits near the threshold and gave EDGE runts of 0.07 ns
       (ss_cold, +5%) and 8.4 ns (ff_hot, -5%). The noisy runs are pending with the model
       rows.
   * - 11
     - When the low-pass comparator holds a level long at a reversal, a bit has only 1.5
       CARRIER rises and every other bit of a run of ones is lost. This happens when the
       reversal at the pins falls within about 45 degrees of a carrier zero crossing.
     - serious
     - None yet. The link bench's coil puts the reversal near a peak, where the level is
       cut short and the logic works. A logic that also uses CARRIER falls would cover
       both cases and needs its own review.
     - ``make logic-sweep`` maps it outside CI. ``link`` at every corner.
