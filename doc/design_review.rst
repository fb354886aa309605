Design review
=============

The architecture was reviewed before any circuit was designed. Reviewers who had no part
in the plan read the requirements and the plan and worked concrete cases through it. A
second reading of the plan and the specification added cases 9 and 10, and case 11 was
found while the logic was designed. Cases 12 to 17 came from a review of the first
whole-circuit design: the netlists were read, CI was rerun on a clean clone, and the link and
deglitcher benches were run at extra conditions. Cases 18 to 24 are the review of the
comparator and deglitcher change that followed, given only the specification and the change,
by hand calculation from the kit's model parameters. Cases 25 to 29 are the review of the
shorter trim measurement (two TIN periods averaged after one, in a 3.0 us record, in place of
four after two in 6.5 us), given only the specification and the change; it ran the
test-mode deck edge by edge at the ends of the trim range and with the code stepped on a
powered part. Cases 30 to 32, 36, 37 and 40 came from a review of the landed model and its
offset records. Cases 33 and 34 came from running the model and the link on one noise
waveform and comparing them edge by edge. Cases 35 and 39 came from a reading of the trim
procedure and of how a planted fault's copy of the tree loads the logic, and were worked with
bench runs at the conditions named in their rows. Cases 41 to 48 are the review of the comparators' offset loop
(``doc/offset_loop.rst``), given only the specification, the plan and the change, by its
equations and by behavioural runs of its own (ideal filters, comparators, pump and delay);
no transistor was simulated for it. Cases 49 to 56 are the review of the edge detector's
gating by RST_N (first as a NAND at its output) and of the trim search's bracket, given only
the specification, the plan and the change; it ran the deglitcher deck with RST_N released
into XOR pulses, the logic on the kit's cells around a release, and the search on delay
curves of its own. Case 38 is a reading of the README, the datasheet and the other documents
against the runs that printed their figures, chiefly one whole ``.ci/run``; it reran what cases
9 and 11 rested on. Severity is serious where the case loses bits or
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
       one-cycle hold-off failed it with 24 failures. ``logic_bench`` (the RTL around the
       model's front end, runs of ones and zeros, extra EDGEs across the merge window,
       resets in mid-bit, carrier -10% and +10%): 0 failures, and the planted hold-off
       fault (``tests/faults/capture_hold_off.patch``) fails it with 106. ``link`` at every
       corner.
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
     - ``link`` runs with 3 mV rms noise at every corner in CI. ``model`` at every corner
       (2000 bits with noise, carrier -5, +5, -10 and +10%): 0 errors, with the window's
       true and glitch sides at 6.96 and 7.29 sd at tt and 6.63 and 7.41 sd at ss_cold
       (carrier -5%, ``.ci/run`` on a fresh clone of 70e0d23).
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
       that noise needs, so the case holds. With noise, ``link_offset_plus`` loses 6 of
       64 bits at ss_cold and ``link_offset_minus`` none; the model's 2000-bit records
       lose 39 (+10.1 mV) and 645 (-10.1 mV) at ss_cold and at most 2 at tt and ff_hot.
       Open: the offset links and the model's offset records (``model_offset_lsb_plus``,
       ``model_offset_lsb_minus``, ``model_offset_usb_plus``, ``model_offset_usb_minus``)
       are pending.
     - ``signoff sim studies/offset.toml link_plus_minus --corner tt`` (outside CI, +4 and
       -4 mV, that is +8 mV of pair difference on the LSB comparator, code 15, no noise,
       at eb9544f on the design of 70e0d23): 0 errors in 64 bits. The widest steady glitch
       is 25.28 ns (at CARRIER falls, 15.96 ns at rises) against a 47.12 ns threshold, so
       the glitch side keeps 21.84 ns against the 29 ns that noise needs, and the case
       does not hold. The true pulses after reversals into + shorten to 55.66 ns (8.54 ns
       above the threshold) while those into - are 94.15 ns, and the narrowest EDGE is
       26.47 ns. With noise and 10.1 mV (3 sigma of the pair's difference) on the weaker
       path the four offset rows lose 1, 0, 2 and 6 of 32 bits (LSB +, LSB -, USB +,
       USB -), and the model's 2000-bit records lose 8 and 7 at ss_cold, 0 and 1 at tt
       and none at ff_hot (+10.1 and -10.1 mV; ``.ci/run`` on a fresh clone of 70e0d23).
       Open: ``offset_link_lsb_plus``, ``offset_link_usb_plus``,
       ``offset_link_usb_minus``, ``model_offset_plus`` and ``model_offset_minus`` are
       pending.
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
       (ss_cold, +5%) and 8.4 ns (ff_hot, -5%). ``model`` at every corner with noise and the
       carrier at -5% and +5% (and -10% and +10%): 0 errors in 2000 bits each.
   * - 11
     - When the low-pass comparator holds a level long at a reversal, a bit has only 1.5
       CARRIER rises and every other bit of a run of ones is lost. This happens when the
       reversal at the pins falls within about 45 degrees of a carrier zero crossing.
     - serious
     - No change to the logic. The coil turns the transmitter's reversal into a step at
       the pins, and wherever the transmitter reverses, the low-pass comparator cuts a
       level short there rather than holding one. Closed for the link bench's coil pair;
       the logic is unchanged, so an input network that makes CARRIER hold a level at a
       reversal must be checked, as the datasheet says.
     - ``signoff sim studies/link.toml link_phase90 --corner ss_cold`` (outside CI, the
       transmitter's reversal 90 degrees after its zero crossing, which puts the reversal
       at the pins about 7 degrees before a zero crossing, no noise, at eb9544f on the
       design of 70e0d23): 0 errors in 64 bits at code 22, shortest true pulse 92.63 ns
       against a 46.86 ns threshold, widest steady glitch 6.60 ns, narrowest EDGE
       63.58 ns. Earlier, ``make study-phase`` (15, 45 and 90 degrees at ss_cold and
       ff_hot) lost no bit with the latched deglitcher and the first comparator. ``make
       logic-sweep`` maps the held level against the logic.
   * - 12
     - The deglitch threshold follows VDD: its ramp trips near VDD/2 while its current is
       held off VDD. ``edge_threshold`` gave 42.9 ns at tt and 1.08 V, 41.4 ns at ff_hot and
       1.08 V, and no number at 1.32 V, where the 50 ns pulse passed nothing.
     - serious
     - The ramp is sensed by the delay stage's own weak PMOS, a fixed drop below VDD, and
       its current copies are 6 um long. The bench now sweeps pulses of 30 to 90 ns and
       then 0.5 ns steps, and is fed by the delay line's own IOS at the picked code.
     - ``edge_threshold`` at 1.08, 1.2 and 1.32 V at every corner: 43.2 to 49.2 ns, 6 to
       7.5% lower at 1.32 V than at 1.08 V, 4.6 to 5.5% against the trimmed delay
       (``doc/failures.rst``, open against the 5% target). The link prints the threshold
       it sees: 46.56 to 47.54 ns at the three corners (``link`` with noise, extracted core,
       ``.ci/run`` on a fresh clone of 70e0d23).
   * - 13
     - The link bench leaves the second XOR pulse out of every figure, although it takes
       the one-shot's ramp to within 20 mV of its trip at ss_cold.
     - moderate
     - The bench prints the widest second pulse, the widest steady glitch, the threshold
       it measures (EDGE rise minus XOR rise on true pulses) and the margins on both
       sides. The RTL test sends a second EDGE 115 and 170 ns after the first, bracketing
       the 121 to 149 ns seen in the noisy link at tt, at eight carrier phases.
     - ``link`` (with noise) at every corner in CI, and ``make link-quiet`` without noise. ``make check-rtl``: every merge
       case passes. Second pulses now cross the threshold (51 to 53 ns mean, up to 68 ns
       with noise, against 45.6 to 46.9 ns) and are merged; 0 errors in every such run.
   * - 14
     - EDGE runts: 0.30 ns in one of six mismatch samples at tt, 2.9 ns at ss_cold with the
       carrier 10% high.
     - moderate
     - EDGE comes from a latch, set once the ramp trips and reset only after XOR falls and
       a small hold ramp on the same current has run out, so EDGE is at least 16 ns or
       absent.
     - ``edge_threshold`` in 0.5 ns steps through the threshold: narrowest EDGE 15.9 ns over
       the corners and supplies, 17.4 ns over four mismatch samples at tt. ``link`` with and
       without noise, extracted core: narrowest EDGE 17.0 ns or more at every corner;
       ``make link-mismatch``: 17.19 ns or more over the 29 samples that ran through.
   * - 15
     - The comparator answers a 0.44 mV/ns ramp 18 to 23 ns after its trip, 14 ns slower
       than a step, and its hysteresis is 3.3 mV at ff_hot.
     - serious
     - A preamplifier ahead of the hysteresis stage, reviewed as cases 18 to 24.
     - ``comparator_speed``: 8.1 to 9.2 ns on the ramp, 6.1 to 6.9 ns on the step, 4.22 to
       4.71 mV of hysteresis at the three corners and two crossings.
   * - 16
     - With 3 mV rms of noise the true pulse has about 4 ns sd, so 4.3 sd below it falls under
       the threshold at ss_cold.
     - serious
     - The seeded-noise link (3 mV rms white to 10 MHz in series with the coil, fixed
       seed) prints the mean and sd of the true pulses and steady glitches and each side's
       margin in sd. The faster comparator lengthens the true pulse.
     - ``link`` at every corner in CI runs with the noise, with the extracted core:
       0 errors; the true side keeps 8.25 to 11.41 sd and the glitch side 6.38 to 8.80 sd
       (true pulse 78.08 to 82.07 ns mean, 3.10 to 4.04 ns sd; ``.ci/run`` on a fresh clone
       of 70e0d23). At carrier
       -5% and +5% at ss_cold and ff_hot (``make study-carrier-noise``): 0 errors, each
       side 5.25 sd or more.
   * - 17
     - ``sign_pwl`` writes four significant digits, so after 10 us the two points of a
       reversal collide and ngspice warns eight times a run.
     - moderate
     - Twelve significant digits; the bench fails on the warning.
     - ``tests/test_link_analysis.py`` checks that the points increase at 90 us. ``link``.
   * - 18
     - The preamplifier's strongly inverted NMOS diodes sit near 0.7 V at ss and -20 C, so a
       PMOS-input hysteresis stage has no drive left at 1.08 V and starves.
     - serious
     - The hysteresis stage is NMOS-input with PMOS loads, and bleeds lower the
       preamplifier's outputs.
     - ``comparator_speed`` at ss_cold (1.08 V, -20 C) and at ss with 1.32 V.
   * - 19
     - With its wells at the sources the preamplifier's pair is left about 0.02 V and sits in
       triode, so its gain falls to 1.5 to 2.
     - moderate
     - Wells at VDD, and the bleeds' lower output common mode: 0.15 to 0.20 V across the pair.
     - ``comparator_speed`` at every corner and crossing (gain 6.2 to 6.5 in scratch runs).
   * - 20
     - The old hysteresis stage loses 31% of its hysteresis at ff_hot, which a preamplifier
       cannot divide away.
     - moderate
     - Hysteresis from a device ratio and a resistor together, which tilt oppositely.
     - ``comparator_speed``: 4.22 to 4.71 mV at every corner and crossing.
   * - 21
     - Three time constants of a 4/3/1 uA split add to about 12.5 ns, over the 10 ns target.
     - moderate
     - A push-pull output with a current-limited pull-down and a buffer.
     - ``comparator_speed``: 8.1 to 9.2 ns at every corner and crossing.
   * - 22
     - The preamplifier's pole (about 38 MHz) cuts almost none of the noise (2.55 to 2.52 mV
       rms on the high-pass path).
     - moderate
     - The claim is dropped. The poles are 72 to 87 MHz, equal in both comparators, and no
       filtering is credited.
     - ``link`` runs with the full noise at the pins.
   * - 23
     - A threshold computed as C times the drop over the current leaves out the detector's
       own rise, about 12 ns, which would put it above the shortest true pulse.
     - moderate
     - The ramp capacitance was sized from simulations of the whole detector.
     - ``edge_threshold`` at every corner and supply, and the threshold that ``link``
       measures.
   * - 24
     - A hold on EDGE adds a latch that can power up set and stick EDGE high, or take a
       runt on its own set input.
     - moderate
     - The latch is reset once XOR is low and the hold ramp has run out, which is the idle
       state, so it has a single operating point. Its first version sat at 0.59 V on both
       sides at the operating point and was changed (``doc/failures.rst``).
     - ``edge_threshold`` steps through the threshold in 0.5 ns and checks for partial,
       second or stuck EDGEs. A start-up transient with a supply ramp was not run.
   * - 25
     - The window counted the first falling edge after the operating point, which the
       comment said was left to settle; the tt figure is the mean of the first and second
       falling edges (124.645 and 124.632 ns).
     - minor
     - The comment now says that every edge, the first included, reads within 0.02 ns of
       the sixth; the figure moves by 0.007 ns or less in every case run.
     - Edge-by-edge runs of the test-mode deck at tt, ss_cold and ff_hot (codes 0, 8, 16,
       23, 31).
   * - 26
     - Both ends of the window lay 1 ns before a TIN falling crossing, so a TIN edge 1 ns
       early would enter the window with no answer in the 3.0 us record.
     - minor
     - The window starts a quarter period early (0.75 to 2.75 us), the same edges, with
       every end 250 ns clear of a TIN edge.
     - ``tests/test_trim.py``.
   * - 27
     - Code 0 at ss_cold (216.4 ns) answers its last measured edge at 2.71 us; nothing tied
       the record length to the window, and every test waveform was 6.5 us long.
     - minor
     - The record length is derived from the window's counts, and a 3.0 us case with a
       217 ns delay, and one cut at 2.7 us that must fail, were added.
     - ``tests/test_trim.py``.
   * - 28
     - A tester steps the code on a powered part, where the simulation starts each
       measurement from an operating point: with the code stepped from 31 to 0 at 0.2 us at
       ss_cold the window reads 217.27 ns against 216.36 ns settled.
     - minor
     - The datasheet's trim procedure asks for 2 us after each code change before the
       first measured edge, after which the reading is within 0.02 ns.
     - Review run with the trim pins switched at 0.2 us, ss_cold.
   * - 29
     - The datasheet still gave the old counts.
     - minor
     - The datasheet describes the new window.
     - ``doc/datasheet.rst``.
   * - 30
     - The offset runs put the whole pair difference on the low-pass comparator and ran at
       ss_cold only. At ff_hot the high-pass path is the weaker one, and the same difference
       on the USB comparator moves its edges further.
     - serious
     - The link takes the comparator as an option (``--offset-on=lsb|usb``). For the USB
       comparator it writes a checked copy of whichever usb_path netlist the run was given,
       the extraction included, with the input devices' gates moved behind the source
       (``link/offset.py``). The sign-off's offset rows run on the weaker path at each extreme
       corner: the LSB comparator at ss_cold and the USB comparator at ff_hot.
     - ``link_offset_lsb_plus``, ``link_offset_lsb_minus``, ``link_offset_usb_plus``,
       ``link_offset_usb_minus`` in CI; ``make link-offset-corners`` outside CI.
       ``tests/test_offset_copy.py``. Before the loop, +10.1 mV on the USB comparator at
       ff_hot lost 5 of 32 bits, each a glitch through the threshold at a CARRIER rise
       (widest 55.60 ns against 45.16 ns; ``signoff sim studies/offset.toml
       link_offset_usb_plus --corner ff_hot``, then ``scripts/lost_bits.py``). With the filters
       sized for their load the four rows lose 1, 0, 2 and 6 bits (LSB +, LSB -, USB +, USB -;
       ``.ci/run`` on a fresh clone of 70e0d23), each bit read a glitch through the threshold or with no cause
       found, and no CARRIER slip; open in ``signoff/pending``.
   * - 31
     - The offset budget was one comparator's. The XOR sees the pair's difference, and the
       window has room for about 10 ns of edge shift, about 4 mV of pair difference at 3
       sigma on the weaker path, 0.95 mV sigma a comparator, against 2.39 mV.
     - serious
     - A duty-cycle loop in each comparator, built and drawn, lost no bit in the four
       offset links, but doubled the sign-off's CPU time and stalled the supply and model
       decks, so it is not in the product (``doc/offset_loop.rst``). Open.
     - The four offset links, listed in ``signoff/pending`` while they lose bits.
   * - 32
     - At -10.1 mV the far trip point (offset plus hysteresis) sits inside the 15 to 17 mV
       lobe of the low-pass output after a reversal, so noise decides whether CARRIER makes
       that pulse, and the bit counter slips.
     - serious
     - The offset runs keep their waveforms, and ``scripts/lost_bits.py`` names the cause
       of each lost bit: a glitch through the threshold, a shortened true pulse, or a
       missing or extra CARRIER pulse. With the offset loop the trip points sat at the
       hysteresis around the nulled offset and no CARRIER pulse was lost; the loop is not
       kept, so the case is open.
     - The four offset links (``--save``) and ``make lost-bits``.
   * - 33
     - The model was said to have the offset's sign the other way round from the link,
       because the link lost bits at +10.1 mV on the LSB comparator and the model at
       -10.1 mV. Both subtract the offset from the comparator's filter output (the link's
       ``voffset LPP LPPO``, the model's ``lsb_in_mv = lp_mv - lsb_offset_mv``); the records
       differed because the model drew its own noise, added where the link subtracts it, over
       2000 bits where the link ran 64 and later 32.
     - moderate
     - The model reads the link's own noise samples (``noise_pwl``, same seed and length),
       interpolated and subtracted at the pins as in the deck, and the link's frame. Each
       offset link runs the model on its own bits, noise, offset and trim code
       (``--model``). The claim is withdrawn in ``doc/failures.rst`` and the datasheet.
     - The four offset links with ``--model`` (``signoff sim signoff/demod.toml
       link_offset_lsb_plus link_offset_lsb_minus --corner ss_cold``, ``link_offset_usb_plus
       link_offset_usb_minus --corner ff_hot``): the model recovers the same 32 bits as the
       transistors in each, with 1, 0, 2 and 6 errors at the same bits.
       ``tests/test_model_noise.py``.
   * - 34
     - The agreement bench could pass a wrong model: 16 bits with 3 reversals among them,
       5 DATA edges and no noise. DATA changes only at CARRIER rises, so it checked the
       LSB comparator's timing and nothing of the USB path, the XOR widths or the
       deglitcher. Compared edge by edge with noise, USBD was 8.4 ns off, the XOR pulses
       8.6 ns and 8 EDGE edges had no partner, while DATA agreed within 1.05 ns.
     - serious
     - Agreement compares CARRIER, USBD, EDGE, BCLK and DATA edge by edge and the XOR
       pulses after each reversal by width, with the link's noise, and prints the largest
       difference of each class and the count of edges and pulses with no partner. The
       comparators integrate their overdrive, fitted to ramp, step and excursion runs at the
       corner; the USB comparator and the line's delay against the time since the last edge
       are measured in place in usb_path, and the deglitcher's threshold after a recent pulse.
     - ``agreement`` at every corner and the four offset links: AGREEMENT_SUMMARY
       ``tests/test_model_agreement.py``, ``tests/test_model_comparator.py``.
   * - 35
     - The trim procedure does not verify. The search took the picked code's own trial as
       its verify reading, and that window opened 0.75 us after the code was applied while
       the datasheet asked for 2 us after a code change, so no run showed that the 2 us is
       enough or that the pick reads the same when it is programmed again.
     - moderate
     - After the pick, a deck of its own steps the TRIM pins from the far end of the range
       (31 or 0) to the pick on the running part, and its first measured edge comes exactly
       2 us later, the datasheet's one settling figure. The bench stops with an error if
       either edge differs from the trial by more than 0.08 ns, the largest spread of
       two-period readings of a settled code (``trim_repeatability``), or if the reading
       lies outside 121.25 to 128.75 ns. It adds 12 to 15 s of CPU to trials of 30 to 35 s.
     - ``trim`` at tt, ss_cold and ff_hot (``signoff sim signoff/demod.toml trim --corner
       CORNER``): codes 15, 22 and 7, verify 0.007, 0.028 and 0.041 ns from the trials.
       ``trim_repeatability`` (``signoff sim studies/trim.toml trim_repeatability --corner
       CORNER``): 1 us after the step the rising edge still read 0.14 to 0.22 ns long at tt
       and ff_hot. ``tests/test_trim.py``: a verify 0.09 ns off its trial fails, one outside
       the band fails, and one 0.03 ns off passes.
   * - 36
     - The steady glitch was 6 to 8 ns mean without noise at every corner. The trim centres
       TIN to TOUT in test mode, not USB to USBD in normal mode.
     - moderate
     - USB to USBD rise and fall differed by -2.20, -5.42 and +3.45 ns (tt, ss_cold,
       ff_hot) because the threshold stage's sink acted on one edge only. A four-unit sink
       and stage capacitors of 1.00 and 1.02 um bring the split to -1.33, +0.97 and -2.09 ns
       on the extracted core, within 1.4 ns of test mode. The glitch that is left comes from
       the comparators: the drawn USB comparator answers 24.7 to 27.5 ns after its zero
       crossing, the schematic LSB comparator without inner wire loads 17.9 to 20.2 ns,
       which is the open ``schematic_wire_loads`` item.
     - ``delay_edges`` (``signoff sim studies/frontend.toml delay_edges --corner CORNER --at
       code=N``, codes 15, 22 and 7).
   * - 37
     - The high-pass passband was 11% low: the filters were sized for 13 to 21 fF of load,
       and the load as drawn is about 59 fF.
     - moderate
     - Six 0.24 pF units a leg (1.44 pF, 22 to 27 times the load) and a 52.9 kOhm resistor
       unit in both filters, with the high-pass top plates on the outputs and the low-pass
       wire estimate set to the drawn figure.
     - ``filters`` (``signoff sim studies/frontend.toml filters --corner CORNER``): high-pass
       gain 0.957 to 0.964, time constants within 0.09% of each other over the carrier.
   * - 38
     - Figures that don't match their run. Read against the CI run of one commit, the
       documents gave as printed figures that were rounded or came from other runs: the
       core's trim at reltol 1e-4 (122.95 and 122.97 ns where 122.990 and 122.991 were
       printed), the trimmed delay at ff_hot (125.5 ns against 125.419), the model's sides
       at -10% (4.70 sd against 4.69), case 4's 7.77 sd (7.76 printed), and
       ``doc/corners.rst``'s noisy link "to 0.01 ns" (17.03 against 17.00 ns). The README
       and ``signoff/pending`` said that every configuration sets abstol and gmin, which
       ``signoff/usb_path.toml`` does not. 10.1 mV was called 3 sigma of 2.39 mV, which is
       one comparator's sigma. Case 11 was closed here and open in ``doc/failures.rst``.
       The datasheet's model true pulse (72.6 ns at tt without noise) named no noise-free
       model run, its BCLK and DATA table came from no committed script, and cases 9 and
       11 rested on runs of an earlier design.
     - moderate
     - Every figure that names a CI run now matches ``.ci/run`` on a fresh clone of
       70e0d23 to its printed digit and names it, and figures from studies name their
       command, corner and commit. The core's tolerance note is restated from that run and
       a run at the default reltol. ``signoff/usb_path.toml`` keeps its options, and the
       README and ``doc/failures.rst`` say that it sets no abstol or gmin (the pending row
       that said every configuration does is gone, since sample 24 ran through alone). 10.1 mV is 3 sigma
       of the pair's difference. Case 11 is closed for the link bench's coil pair in both
       places. The model has a noise-free record (``model --quiet``). The timing table is
       written by ``scripts/bclk_timing.py`` from the RTL test's log and saved link runs.
       Cases 9 and 11 are restated from reruns. The reruns found that the link without
       noise stops at tt at 20.46 us, as the agreement bench did in that CI run, so the
       window and timing tables have no noise-free tt column (``doc/failures.rst``).
     - ``.ci/run`` on a fresh clone of 70e0d23 (the README's results, window and offset
       tables, the datasheet's results and noise figures, cases 4, 12, 16 and 30). ``signoff
       sim`` of ``trim`` on a copy of usb_path.toml at the default reltol, tt, ss_cold and
       ff_hot: 123.557 and 124.423 ns, and a stop at ff_hot. ``signoff sim
       studies/datasheet.toml model_quiet --corner CORNER``: model true pulse 74.06, 75.43 and
       77.74 ns mean at tt, ss_cold and ff_hot.
       ``signoff sim studies/datasheet.toml delay_code_sweep delay_grid --corner
       tt,ss_cold,ff_hot``: trimmed delay at ff_hot 120.990 to 127.327 ns over nine points.
       ``signoff sim studies/link.toml link_waves --corner tt,ss_cold,ff_hot`` and
       ``link_noise_waves --corner tt``, then ``scripts/bclk_timing.py``. ``signoff sim
       studies/offset.toml link_plus_minus --corner tt`` (case 9) and ``signoff sim
       studies/link.toml link_phase90 --corner ss_cold`` (case 11). All outside CI on the
       design of 70e0d23 (commits 25c9f93 to cfeacf1 of the records branch, which change
       documents, scripts and study options only). ``tests/test_bclk_timing.py``.
   * - 39
     - A fault's copy loads the original logic. The co-simulation netlist named the logic's
       library by its absolute path, so in the copy of the tree where signoff plants a
       fault, the link, trim, model and agreement benches loaded the library built in the
       original tree, and a planted fault in the logic would have been judged on the
       unpatched logic.
     - moderate
     - ``logic.mk`` names the library relative to the project's root, and each bench writes
       the netlist into its run folder with the library under its own tree
       (``trim/search.py``, ``logic_netlist``). A library that is missing, or named by an
       absolute path, stops the bench.
     - The tree copied to another folder, with the original's library moved aside:
       ``trim`` at tt ran there (code 15, 123.907 ns), and its process mapped the copy's
       library; with the copy's library moved aside as well, the bench stopped and named
       the missing file. The planted fault ``lowpass_decoupling_unit`` in a patched copy still
       failed ``model_carrier_low`` at ss_cold with 1034 bits lost, on the copy's library
       (``signoff sim signoff/demod.toml model --corner ss_cold``). ``tests/test_trim.py``.
   * - 40
     - The main job did not set itself up: ``make link`` on a fresh clone needed gdstk,
       NumPy and matplotlib from an earlier CI run.
     - moderate
     - One ``requirements.txt``, which ``make all`` (and so ``make link``) installs into the
       Python it runs and which ``.ci/run`` installs too.
     - A fresh clone of 5ece225 in a new venv without those packages and an empty HOME:
       ``make link`` installed them and recovered all 64 bits in 18.8 minutes.
   * - 41
     - The loop adds feedback with no stability, start-up or acquisition row, and the
       operating point that a simulator finds puts the loop on its null, so a bench that
       starts there never shows acquisition.
     - serious
     - With the built loop: rows of the project's own at every corner, ``loop_acquire``,
       ``loop_settle`` and ``loop_overshoot`` (a comparator with 10.1 mV of offset and
       32 mV at 2 MHz, from zero correction and after a 20.2 mV step) and ``loop_startup``
       (VDD ramped from 0 with the hold capacitors discharged), all met; every link started
       its hold nodes equal, so each offset link acquired its full offset in the frame.
     - Those rows at de8dc67 (``doc/offset_loop.rst``); the loop is not kept.
   * - 42
     - With no carrier each loop cycles around its null, so CARRIER and USB toggle at a few
       hundred kHz and EDGE fires: BCLK runs and DATA shows ones between frames (behavioural
       run, 40 us of noise alone: 13 to 19 CARRIER rises and 34 to 44 EDGEs longer than
       45 ns, none without the loop).
     - moderate
     - None in the built loop. It also made every test-mode transient about half again as
       long, and is one reason the loop was not kept. A next loop needs its pumps stopped
       without a carrier.
     - ``doc/offset_loop.rst``.
   * - 43
     - The plan said a larger amplitude makes the loop faster; tau = pi A C / (2 k Ip) grows
       with A, so the stronger path acquires more slowly.
     - moderate
     - Text corrected. The acquisition row was set at 32 mV and the offset links ran at
       the corners' own amplitudes on both paths.
     - ``loop_acquire`` at de8dc67; the offset links.
   * - 44
     - The behavioural study of the loop had no noise, and noise makes the correction
       wander (behavioural run: 1.35 to 2.5 ns sd of the pair's edge difference at tau of
       4 and 2 us).
     - moderate
     - The study is labelled noiseless; the wander was judged where it acts, in the links
       with 3 mV rms of noise.
     - The offset links and main links of the run at de8dc67.
   * - 45
     - The ripple figure was low: the triangle is pi A T / (4 tau), 6.3 mV peak to peak at
       the input for tau = 2 us, not 4 mV.
     - moderate
     - Equation corrected. The drawn loop carried about 8 mV peak to peak at the input, and
       an RC between the hold nodes and the auxiliary pair was tried and not kept
       (``doc/failures.rst``).
     - The offset links' true-side figures at de8dc67.
   * - 46
     - The area was understated: a 0.5 us ripple RC alone takes 700 to 1600 um2 of kit
       resistor and MIM capacitor.
     - moderate
     - No ripple RC was drawn; the loop fitted inside the 8125 um2 core.
     - ``signoff run signoff/usb_path.toml`` at de8dc67.
   * - 47
     - The model has no loop, so its 2000-bit records judge comparators with nulled offset
       and no ripple.
     - moderate
     - The built loop's model characterisation opened the loop (HOLD tied to REF); a model
       of the loop is needed with any loop that is kept.
     - The model's four offset records (``model_offset_lsb_plus`` to
       ``model_offset_usb_minus``) in ``signoff/pending``.
   * - 48
     - Start-up and acquisition runs were not in the CPU budget: with noise, a power-up run
       at three corners costs 14 to 27 CPU-minutes.
     - moderate
     - Acquisition was carried by the offset links, the loop's own benches ran on the
       comparator alone (about half a minute a corner), and the macro start-up bench runs
       without noise and without a trim search. The loop itself made the whole run 281
       CPU-minutes, which is why it is not kept.
     - The run times that the CI log prints.
   * - 49
     - With EDGE gated at the deglitcher's output, a release of RST_N while an XOR pulse has
       set the latch lets EDGE rise late and short, and a release near the latch's decision
       gave a 0.47 ns runt at 117.9 ns (the deglitcher deck with RST_N released into a 100 ns
       XOR pulse, tt).
     - serious
     - The output is the single skewed inverter again, and the XOR is gated by RST_N ahead of
       the ramps (a NAND and an inverter), so a release acts only as the start of an XOR
       pulse and EDGE is a whole pulse or none.
     - ``edge_threshold``, RST_N released 0 to 140 ns into a 100 ns XOR pulse: no runt and
       no second rise, narrowest EDGE 20.57, 27.93 and 25.17 ns at tt, ss_cold and ff_hot
       (``signoff sim studies/design.toml edge_threshold --corner tt,ss_cold,ff_hot``).
   * - 50
     - The EDGE that a release of RST_N starts reaches the capture flop while it leaves
       reset: in co-simulation it was taken as a reversal, and on the kit's cells its clock
       races the flop's reset recovery.
     - serious
     - The fix of case 49: after a release EDGE needs a whole deglitch threshold of XOR,
       about 47 ns at tt, and rises only when the paths disagree that long.
     - ``startup`` at every corner: no EDGE while VDD ramps, none between the release of
       RST_N and the preamble, every preamble one (``signoff sim signoff/demod.toml startup
       --corner tt,ss_cold,ff_hot``).
   * - 51
     - A glitch on RST_N while EDGE is high splits EDGE in two at the output gate.
     - moderate
     - The fix of case 49: a glitch is a gap in the XOR shorter than the latch's hold.
     - ``edge_threshold``, RST_N low for 1 ns 70 ns into the XOR pulse: EDGE rose once at
       every corner (same run as case 49).
   * - 52
     - The search stops at the first adjacent bracket. With the DAC's MSB 1.5 units short
       (126.0 ns at code 16, 124.46 at 15, 122.96 at 17) it closes on 16 and 17 and picks
       16, 1.0 ns off, where 15 is 0.54 ns off.
     - moderate
     - Once the bracket closes, the search measures each neighbour of the best code until
       both are measured, skipping one reached by the LSB alone where both edges of the best
       code sit on the side it moves away from (no carry there, so it reads worse).
     - ``tests/test_trim.py`` (the step back at the MSB picks 15 and measures 14 and 16
       across the carry); ``trim`` picks 15, 22 and 7 in 3, 4 and 4 transients (``signoff
       sim signoff/demod.toml trim --corner tt,ss_cold,ff_hot``).
   * - 53
     - The secant through the two trials nearest the target can land on the same side
       again and again: on curves of its own the search took up to 17 transients.
     - moderate
     - The secant runs through the bracket's two ends and falls back to the middle code,
       and while one side is open the DAC law predicts from the nearest trial.
     - ``tests/test_trim.py``: over 648 curves the nearest code in at most 6 transients,
       under 3.7 on average.
   * - 54
     - The failure note, the open rows and the README still described the output gate.
     - moderate
     - Text corrected.
     - ``doc/failures.rst`` (EDGE while the supply ramps at ff_hot), ``signoff/pending``,
       README.
   * - 55
     - The model's deglitcher was not gated by RST_N, so around a release the model and
       the transistors could give different first EDGEs; the model bench releases RST_N
       at 1001 ns and the logic holds its capture clear until then.
     - moderate
     - The model's front end takes ENABLE and gates its XOR the same way; the model bench
       and the logic bench drive it from RST_N.
     - ``make logic-bench``: no failure; the model rows of ``.ci/run``.
   * - 56
     - Budgets: the gate puts a NAND and an inverter in the XOR path.
     - moderate
     - None needed: at tt the threshold moved from 47.19 to 47.20 ns, the EDGE delay from
       47.26 to 47.33 ns, the narrowest EDGE from 17.73 to 17.85 ns and the current during
       a glitch from 0.420 to 0.457 uA; the supply with data running reads 21.81 uA.
     - ``edge_threshold`` at tt before and after the change (``signoff sim
       studies/design.toml edge_threshold --corner tt``); ``supply`` at tt (``signoff sim
       signoff/demod.toml supply --corner tt``).
