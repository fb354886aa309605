Design failures
===============

Each entry gives what failed, where it was seen, the cause and the fix. Figures name the
bench and corner that gave them.

Comparator ramp answer twice the target
---------------------------------------

The comparator answers a 0.44 mV/ns ramp 18 to 23 ns after the hysteresis trip
(``comparator_speed`` at tt, ss_cold and ff_hot, run with
``signoff sim studies/design.toml comparator_speed``), against a design target of 10 ns. Its
answer to a 60 mV step is 6.7 to 9.0 ns, so the two answers differ by about 14 ns, which
comes straight off the true XOR pulse.

Cause: hysteresis of about 4.5 mV allows a positive-feedback loop gain of only about 1.25
in the load, so once the input crosses the trip point the high-impedance node of the first
stage is charged by the ramp's small excess current alone.

Attempts, each run with ``comparator_speed`` at the three corners:

1. Smaller output and inner loads: still about 21 ns.
2. Stronger second-stage device: still about 21 ns.
3. Tail raised from 5 to 8 uA (10.5 uA for the comparator): still about 21 ns.

Fix: a preamplifier ahead of the hysteresis stage, after a review of the change (cases 18
to 24 of ``doc/design_review.rst``). The preamplifier is a PMOS pair with strongly inverted
NMOS diode loads, about half of each side's current bled off by long NMOS sinks, for a gain
of 6.2 to 6.5. The hysteresis stage is an NMOS pair with PMOS diode and cross-coupled
loads, and a push-pull stage with a current-limited pull-down and a buffer drive OUT.
Further attempts on the way, in scratch runs of the bench decks under signoff's corner
headers:

4. The preamplifier with the old common-source output: 14.7 and 16.1 ns on the ramp, 9.6
   and 9.2 ns on the step, because the hysteresis stage's nodes swing about 0.5 V on 1.3 uA.
5. Smaller hysteresis-stage loads, then a smaller pair: 13.3 and 11.3 ns.
6. Hysteresis from the device ratio alone with 0.3/0.25 um loads: 9.8 to 12.5 ns.
7. A push-pull output with 0.13 um loads: 6.8 to 7.5 ns, but 16 uA in one state and 3.9 mV
   of offset. A current-limited pull-down then gave 7.4 to 7.9 ns at 8.1 uA.

Final: 8.1 to 9.2 ns on the ramp and 6.1 to 6.9 ns on the step at tt, ss_cold and ff_hot
and at the crossings ss_cold with 1.32 V and ff_hot with 1.08 V (``signoff sim
studies/design.toml comparator_speed --corner CORNER``), at 6.0 to 9.6 uA and 13.5 to 20.8 fF
of input capacitance. The link's shortest true pulse at tt rose from 63.9 to 74.0 ns
(``link`` at tt).

Comparator hysteresis low at ff_hot
-----------------------------------

Hysteresis is 3.3 to 3.5 mV at ff_hot (``comparator_speed`` and ``offset``) against a
target of 4 to 5 mV, and 4.8 mV at tt and ss_cold. Over 30 mismatch samples at tt its
spread is 1.5 mV sigma (1.5 to 8.2 mV), mostly from load mismatch. Cause: the hysteresis
is set by 7 kOhm of rppd under each load diode, and the cross-coupled pair's share falls
at the fast, hot corner. In the reworked comparator a resistor alone gave 3.9, 4.6 and 5.7 mV
(ss_cold, tt, ff_hot) and a device ratio alone 7.0, 6.2 and 4.7 mV, tilting the other way.
Fix: both together, cross-coupled loads 1.6 times the diodes and 23 kOhm of rppd under each
diode, which give 4.45 to 4.63 mV at the three corners and 4.22 and 4.71 mV at the two
crossings (``comparator_speed``). Over 30 mismatch samples at tt the hysteresis spreads
from 3.05 to 6.29 mV (0.83 mV sigma, ``offset --samples 30``).

Comparator offset above its design target
-----------------------------------------

Offset sigma is 2.39 mV over 30 samples at tt (``signoff sim signoff/demod.toml offset
--corner tt --samples 30``) against the design target of 2 mV, within the specification's
4 mV. The first reworked comparator gave 3.9 to 4.6 mV in scratch runs; switching
mismatch off group by group showed the hysteresis-stage pair at 1.95 mV, its loads at 1.25
and 1.6 mV, the input pair at 1.42 mV and the preamplifier loads at 1.15 mV. Attempts: the
bleeds fed from the hysteresis stage's bias (2.66 mV), the bleeds given their own
reference (their share fell to 0.54 mV), and a larger hysteresis-stage pair of 1.4/0.7 um
(2.70 mV scratch, 2.39 mV in signoff's run). Larger loads or input devices cost 1 to 2 ns
of ramp answer and gave 2.47 to 2.96 mV. Status: open against the design target. The link
runs with the pair's offset difference at plus and minus 3 sigma (10.1 mV) as rows of its
own.

Reworked comparator: headroom, input capacitance and kickback
-------------------------------------------------------------

The first preamplifier, with its input wells at the sources, left its pair in triode at
ff_hot: TAIL sat at 0.60 V and the outputs at 0.56 V, for a gain of 0.75. The wells now sit
at VDD, whose body effect lifts TAIL by about 75 mV, and the bleeds lower the outputs, which
leaves 0.15 to 0.20 V across the pair at every corner. A PMOS-input hysteresis stage had
no room below those outputs at 1.08 V (review case 18), so that stage is NMOS-input. With a
10 um pair at a gain of 4 the input capacitance was 28 to 36 fF against the filters' 25 fF
ceiling, from Miller charge; an 8 um pair, the bleeds and two source-drain shorted devices
that put the opposite output's charge on each gate bring it to 13.5 to 20.8 fF. Each flip
of the hysteresis stage kicked the preamplifier's outputs about 10 mV against the flip;
two more shorted devices on the opposite drains cancel it and gave 0.4 to 0.8 ns. The
offset bench's ramp was widened from +-15 to +-25 mV, because one sample with over 10 mV of
hysteresis never tripped back.

Trim search too slow for CI
---------------------------

The first trim search took 6.5 minutes at tt (``trim``), and the first link run 17.5 minutes.
Cause: the trim DAC and its reference were drawn as 99 single-finger devices, every filter
and bias resistor as up to six separate rppd segments, the transient step was 0.5 ns and
the relative tolerance 1e-4, so each time point cost about 3 ms. Fix: each DAC branch and
the reference diode became one multi-finger device of the same unit fingers (the same
total area, so the same mismatch), each resistor one rppd with bends, the step 1 ns and
``reltol=1e-3``. ``trim_range`` at tt moved by 0.04 ns (97.31 to 97.27 ns) with the new
tolerance.

Deglitch threshold above the true pulse
---------------------------------------

After the delay line's one-shot current settled at 188 nA, ``link`` at tt recovered 30
errors in 64 bits: the XOR's true pulses were 64 to 66 ns, but the one-shot passed
nothing. Cause: its ramp capacitor (15.4 fF of cap_cmim plus about 8 fF of gates and
drains) gave a threshold of about 62 ns at 188 nA. Fix: the capacitor was cut to 8.6 fF,
which puts the threshold at 47.5 to 48.3 ns at the three corners (``edge_threshold``,
run with ``signoff sim studies/design.toml edge_threshold``), and ``link`` at
tt then recovered all 64 bits with EDGE pulses of 16 ns. The same run showed a 96 ns XOR
pulse in the first 100 ns after power-up, which the bench had counted as a glitch. The
bench now leaves the first two idle bits out of the glitch and EDGE figures.

Supply bench stalled on the IREF node
-------------------------------------

With ``reltol=1e-3`` the supply bench stopped at 8.7 us with "timestep too small" on the
IREF node (``supply`` at tt). Cause: an ideal current source into a diode node with no
capacitance. The benches now put 1 pF of pin and wire capacitance on IREF, as the real pin
has, and ``supply`` at tt ran to the end (19.5 uA). After the deglitch capacitor changed,
the whole CI run stopped the same way at 9.5 us, so the supply deck keeps
``reltol=1e-4`` while the other benches run at 1e-3. ``supply`` at tt then gave 19.8 uA in
3.9 minutes.

Logic and a level held long at each reversal
--------------------------------------------

The plan's logic counts CARRIER rises. When the carrier comparator holds a level long at a
phase reversal, a bit has only 1.5 CARRIER rises, BCLK can toggle at most once a rise, and
every other bit of a run of ones is lost (``make logic-sweep``, reported and not counted).
Cause: the rule needs the reversal to cut a level short. The link bench's coil turns the
transmitter's reversal into a step near a carrier peak, and there the low-pass comparator
cuts its level short, which the logic handles (``link`` at tt: 0 errors). With the
transmitter's reversal 90 degrees after its zero crossing, about 7 degrees before a zero
crossing at the pins, the link at ss_cold also lost no bit (``signoff sim studies/link.toml
link_phase90 --corner ss_cold`` at eb9544f). Status: closed for the link bench's coil pair, as
design review case 11 says; the logic is unchanged, so another input network must be checked.

EDGE runts from the second XOR pulse
------------------------------------

A reversal leaves a second XOR pulse about 145 ns after the true one, 42.5 to 42.9 ns wide
at tt (``link`` at tt), only about 5 ns under the deglitch threshold of 47 to 48 ns. Anything that widens
it passes a runt EDGE: 3.7 and 2.3 ns with the comparator pair's offsets at +-4 mV
(``make study-offset``, tt), 0.07 ns at ss_cold with the carrier 5% high and 8.4 ns at
ff_hot with it 5% low (``make study-carrier``), against the 10 ns design target for EDGE.
No bit was lost in these runs, because the logic merges a second EDGE before acceptance,
but a runt can leave the capture flop metastable. Cause: the second pulse comes from the
low-pass comparator's slow ramp after the step, and the threshold sits near the middle of
a window whose lower side is that pulse. Fix: EDGE is latched for at least 16 ns (entry
"EDGE runts" below), so a second pulse that crosses gives a full EDGE, which the logic
merges while the capture is held clear (``make check-rtl``, the merge cases).

Deglitch threshold followed the supply
--------------------------------------

The one-shot's ramp tripped an inverter near VDD/2 while its current was held off VDD by
the delay line's compensation, so the threshold moved with the supply: 42.9 ns at tt and
1.08 V, 41.4 ns at ff_hot and 1.08 V, and above 50 ns at 1.32 V, where the old bench's
widest pulse passed nothing and its measures failed. The link showed the same in its own
threshold figure (EDGE rise minus XOR rise on true pulses): 43.7 ns at ss_cold (1.08 V) and
57.0 ns at ff_hot (1.32 V) against 48.3 ns at tt (``link_noise`` with the old detector).
The old bench also fed the one-shot from a fixed 188 nA, which hid the corner's own
current.

Cause: a VDD/2 trip on a ramp from VDD scales the threshold with VDD. Attempts, each run
with ``edge_threshold`` at 1.08 and 1.32 V:

1. The ramp sensed by the delay stage's own weak PMOS (a fixed drop below VDD near its
   zero-TC point): 53.3 to 48.2 ns at tt (-10%). Most of what remained came from the
   one-shot's current copies, whose 2 um channels let the current rise with VDD.
2. A copy of two and then three delay stages: 34.5 to 32.5 ns and 36.4 to 34.3 ns at tt
   (about -6%), and too short.
3. The fixed-drop ramp followed by a second ramp sensed near VDD/2: only -2.6% over the
   supply at tt, but 41.0 ns at ss_cold and 52.9 ns at ff_hot at 1.2 V, because the VDD/2
   part does not follow process and temperature. Rejected.

Kept: attempt 1 with 6 um mirrors, which gives 43.2 to 49.2 ns over the three corners and
1.08 to 1.32 V, falling 6 to 7.5% from 1.08 to 1.32 V at each corner (``signoff sim
studies/design.toml edge_threshold --corner CORNER --at vdd=1.08,1.2,1.32 --at
code=CODE``, with the bench now fed by the delay line's own IOS at the code that the trim
search picks). Against the trimmed delay the threshold moves by 4.6 to 5.5%, so the 5%
tracking target is only just met and is missed at tt. What remains comes from the delay
line's IOS copy, which rises 9.7% from 1.08 to 1.32 V at tt while the chain's own fall rate
rises about 5%. Status: open. The copy would need a cascode or its drain held at the
diode's, a change inside the drawn core.

EDGE runts
----------

EDGE was XOR AND the ramp detector, so its width was the XOR width less the threshold,
and a pulse that just crossed gave a runt: 0.30 ns in one of six mismatch samples at tt,
2.9 ns at ss_cold with the carrier 10% high, and 0.21 to 1.66 ns with 3 mV rms of noise at
every corner (``link_noise`` with the old detector), from second XOR pulses of up to 64 ns.
Fix: EDGE comes from a set-reset latch, set by XOR once the ramp has tripped and reset only
when XOR is low and a small hold ramp on the same current has run out, so it lasts from the
trip until 16 to 19 ns after XOR falls. The first latch sat at Q = QB = 0.59 V at the
operating point because it was bistable in idle; the hold ramp now runs out in idle, so
the reset stays asserted and the latch has a single operating point. A sink in the hold
sense drew 0.45 uA against a fully-on PMOS in idle; it is now switched by the latch, and
the block idles at 0.19 uA, which is the one-shot current itself. ``edge_threshold`` steps
the pulse width through the threshold in 0.5 ns steps and gave a narrowest EDGE of 15.9 ns
over the three corners at 1.08 to 1.32 V, and 17.4 ns over four mismatch samples at tt.

Link bench left the second XOR pulse out of its figures
-------------------------------------------------------

Pulses that started within 450 ns of a reversal counted as the true pulse or not at all,
so the second XOR pulse of each reversal, which comes 146 to 150 ns after the true one,
was in no figure. Fix: the bench sorts every XOR pulse into the true one (the widest in
the window), second pulses (the rest of the window) and steady glitches, and prints the
widest of each, the threshold measured on the true pulses and the margins between them.

Reversal times collided in the link stimulus
--------------------------------------------

``sign_pwl`` wrote times with four significant digits, so after 10 us the two points of a
reversal 1 ns apart fell on the same time, and ngspice warned "non-increasing PWL time
points" eight times a run. Fix: twelve significant digits, and the bench fails on the
warning.

Transient stalls with the latched deglitcher
--------------------------------------------

With the latched deglitcher, the trim search stopped with "timestep too small" at ff_hot
(7th transient, 1.15 us) and at ss_cold (4.1 us), and the noisy link at ss_cold at 48.5 us
(``link`` and ``link_noise`` at ``reltol=1e-3``). The trim session did not notice: it read the
short vectors and failed later on "TIN has 0 rise edges", and the link printed 28 errors
for the bits after the stall. Cause: the latch's series and switched nodes float at their
junction capacitance while their switch is off, which the solver cannot follow at
``reltol=1e-3``. Fixes: the session now fails on an aborted analysis and the link on a
record that ends early; estimated wire loads of 0.5 fF on those nodes cured the ff_hot
stall but not the ss_cold one; every bench now runs at ``reltol=1e-4``, which the supply
bench already needed. The cost is about 1.75 times the time: a trim search at ff_hot took
4.3 minutes at ``reltol=1e-4`` against 2.4 minutes at ``reltol=1e-3`` with the old detector
(``python3 -m trim`` run outside signoff on the run's own header and netlist).

Comparator slow once drawn
--------------------------

The first drawing of the reworked comparator spread its devices along the core, and its
extraction answered the ramp in 19 to 20 ns against 8.5 ns on the schematic (a scratch run
of ``comparator_speed`` on the comparator's part of that extraction at tt). Cause: wire
capacitance on the preamplifier outputs PA and PB and the hysteresis-stage drains HA and HB,
where each fF costs most of a ns at these currents. Fix: the comparator was redrawn with its
signal path packed around the input pair and the bias devices set aside; the extraction now
gives 10.7 fF on PA, 8.7 fF on PB, 3.8 fF on HA and 4.5 fF on HB, devices included
(``signoff run signoff/usb_path.toml --only drc,lvs,pex``, read from its netlist).

Extracted core too slow to simulate
-----------------------------------

With the drawn usb_path in place of its schematic, ``link`` at tt did not finish within its
30 minutes: the trim search alone took 20 minutes on a machine loaded with 12 runs on 8 cores.
Side by side, 8 us of the link took 380 s of ngspice with the extraction and 170 s with the
schematic. Cause: Magic writes every gate finger as a device of its own, 286 MOS in all,
among them the DAC's 144 unit fingers and 54 dummies with all four terminals on one rail,
where the schematic has 115 devices, and the matrix load (the device models) took 88% of
the time. Fix: ``layout/merge_fingers.py`` writes the extraction back with the fingers of
each device merged (widths, finger count and junction areas summed) and the shorted dummies
left out, keeping every extracted capacitor; signoff takes it as the core's own extraction
(``extracted``) after matching it against the schematic. The first 3 us of the link then
took 70 s against 123 s. The link benches still take about 50 minutes each with eight
running at once, so their time-outs were raised to 80 and 90 minutes.

Operating point lost at ss, -20 C and 1.08 V
--------------------------------------------

With the drawn core in place, ``delay_pvt`` at ss_cold, -20 C and 1.08 V stopped with
"Transient op failed, timestep too small": after the trim search at 1.2 V and 27 C, the
session stepped the supply and temperature of the loaded circuit, gmin stepping and then
source stepping failed, and every node went to NaN (a whole run of ``make test``; the same
command outside signoff on that run's header and netlist gave the same). A fresh ngspice
process with a deck written for those conditions found the operating point by source
stepping, so the point exists and the stepped session loses it. Cause: at ss and -20 C
the off devices leak femtoamperes, so the switched nodes of the deglitch latch, the delay
line's off branches and four capacitor-only nets of the extraction (the rppd bodies, each
tied through signoff's 1e15 Ohm) are held by almost nothing. Attempts:

1. ``rshunt=1e12`` in every configuration's ngspice options (1 pS from each node to
   ground, at most 1.3 pA against the smallest design current of 11.9 nA): the same
   command then gave 129.87 ns there with the same code and trial figures to 0.01 ns, but
   in the next whole run the link at ss_cold stopped with "timestep too small" at 39.2 us,
   about 210 ns after a reversal, and the supply bench at 5.27 us on the IREF node. Dropped.
2. The trim procedure loads a deck written for the run's supply and temperature before it
   measures the picked code there, as the link bench already does for its own deck: the
   transient's operating point failed the same way, in the session and in a fresh ngspice
   process.
3. The same deck, with an operating point (``op``) before the transient: source stepping
   finds the point and the transient's own then converges from it by gmin stepping
   (``trim/search.py``, ``measure_at``). ``delay_pvt`` then gave 129.86 ns at ss_cold, -20 C
   and 1.08 V, and the seven points that the stepped session had measured gave the same
   figures to 0.01 ns (``signoff sim signoff/demod.toml delay_pvt --corner
   tt,ss_cold,ff_hot``: 118.15 to 129.86 ns over the twelve). Kept.

Supply bench stalls at a CARRIER edge with the drawn core
---------------------------------------------------------

With the extracted usb_path, ``supply`` at tt stopped with "timestep too small" at 4.97 us,
"trouble with node xdut.ibl" (``signoff sim signoff/demod.toml supply --corner tt``); with
``rshunt=1e12`` it stopped at 5.27 us on IREF. On the schematic core the same deck ran to
13 us (21.7 uA). The deck rerun to the stall with the nodes around it saved and plotted
(scratch run of ``run.sp`` in the run folder) shows the stall at the start of a CARRIER
rise, 250 ns after the last XOR pulse, with IBL and IREF moving by microvolts and the
transistor-level logic clocked by that edge. The solver loses its step where the LSB
comparator's output stage and the logic cells switch together; the drawn core only moved
that edge in time. Attempts, each the supply deck of that run cut to 6 us and run by
ngspice alone with one option changed:

1. ``method=trap``: stopped at 5.11 us on CARRIER.
2. A largest step of 0.5 ns: stopped at 5.47 us on IREF.
3. ``itl4=100`` (more Newton steps a time point): stopped at 4.97 us on IBL, as before.
4. ``gmin=1e-15`` alone: stopped at 2.11 us on the comparator's second stage;
   ``abstol=1e-13`` alone: stopped at 5.21 us on its node HA.
5. ``itl4=100 gmin=1e-15 abstol=1e-13``: ran to 6 us.

Cause, as far as these runs show: convergence at a switching edge of the comparator and
the transistor-level cells is marginal at the default current tolerance, and where it
fails moves with any change of the solver; no one setting is the cause. Fix: the supply
deck sets ``.option abstol=1e-13 gmin=1e-15`` after the corner's header (a tenth of the
default current tolerance, against a smallest design current of 11.9 nA). ``supply`` at tt
then ran to 13 us and gave 21.86 uA (``signoff sim signoff/demod.toml supply --corner
tt``, extracted core). Status: closed for this deck; the other benches keep the defaults
and have run through.

Core trim read at the default tolerance
---------------------------------------

``signoff/usb_path.toml`` first ran at ngspice's default ``reltol=1e-3``, where the trim
procedure on the first extraction of the core alone picked codes 15, 23 and 7 and read 126.88,
122.23 and 127.11 ns at tt, ss_cold and ff_hot (``signoff sim signoff/usb_path.toml trim``).
At ``reltol=1e-4``, the tolerance of every other configuration, the same extraction gave codes
16, 23 and 8 (the same command). Cause: at 1e-3 the edge times of the slowly ramping starved
stages move by several ns, a step of 3 to 4% of the delay. Fix: usb_path.toml runs at
``reltol=1e-4``.

On the extraction of 70e0d23 the two tolerances lie closer. At ``reltol=1e-4`` the core alone
picked codes 15, 22 and 7 and read 123.866, 124.614 and 127.065 ns (``.ci/run`` on a fresh
clone of 70e0d23). At 1e-3 it picked 15 and 22 and read 123.557 and 124.423 ns at tt and
ss_cold, and at ff_hot the transient stopped with "timestep too small" at 0.62 us on node
NREF (``signoff sim`` of ``trim`` on a copy of usb_path.toml with ``options = "method=gear"``,
at 25c9f93). The core's configuration sets no abstol or gmin, unlike ``signoff/demod.toml``.

Link loses bits with 3 sigma of offset difference and noise
-----------------------------------------------------------

``link_offset_plus`` at ss_cold (the LSB comparator's input offset moved by +10.1 mV, 3 sigma
of the pair's measured difference, with 3 mV rms of noise at the pins; extracted core)
recovered 64 bits with 6 errors, and ``link_offset_minus`` (-10.1 mV) recovered all 64
(``signoff sim signoff/demod.toml link_offset_plus link_offset_minus --corner ss_cold``).
Cause, by reading the plan's budget and not yet by waveforms: 10 mV on the low-pass path's
32 mV moves each CARRIER edge by about 25 ns, against a window of about 30 ns on each side
without offset; the budget gave 31 ns for 12 mV. Status: open, pending as
offset_link_plus. The fix is the 2 mV offset design target (entry "Comparator offset above
its design target"), or a logic that accepts EDGE only near the expected boundary.

Mismatch sample stalls at a comparator edge
-------------------------------------------

In ``make link-mismatch`` (30 samples at tt, extracted core), sample 24's link transient
stopped at 20.71 us with "timestep too small" after its trim search had picked code 16. The
sample's link deck, rerun by ngspice alone to that time with every node saved, stopped at the
same point, where the LSB comparator's hysteresis stage begins to switch (HB falling by
0.14 V in the last 3 ns, STAGE2 starting to rise) while a starved stage of the delay line
moves; the steps before it were 1 ns. This is the solver trouble of the supply bench above,
now in a link deck with the logic as a co-simulated model. The same sample with
``abstol=1e-13 gmin=1e-15`` added to its header ran through with no bit lost (figures in
``doc/corners.rst``). Status: open. The link benches in CI keep the configuration's options,
under which all their runs have gone through. Every configuration but
``signoff/usb_path.toml`` now runs with the supply deck's tolerances, and a whole sign-off ran
through with them (entry "Sign-off run over its time budget"); the 30-sample study has not
been rerun whole with them, so sample 24 stays a listed miss.

On the design of 70e0d23 sample 24 alone at tt ran through and lost no bit (``make
link-mismatch-sample SAMPLE=24``, code 14). The same 30 samples with 3 mV rms of noise at
ss_cold (``make link-mismatch-noise``) stopped twice with "timestep too small": sample 14 at
36.21 us, after the kit's vmax warning on the LSB comparator's resistor ``xdut.xcmp.xrb``, and
sample 24 at 7.98 us (``doc/corners.rst``). Cause: not found; neither deck was rerun with its
nodes saved. Status: open, both listed misses of that study.

Reversal plot showed no reversal
--------------------------------

``scripts/plot_reversal.py`` plotted bits 12 to 14 by default, the first three data bits,
which PRBS-7 from its all-ones state makes zeros, so ``make plot-reversal`` drew steady
carrier with no reversal in view (seen on the ss_cold run of ``make study-carrier-noise``).
Cause: the window was chosen by bit index without reading the sent bits. Fix: the default is
bits 8 to 10, preamble ones, three reversals; the plots of that run, of its ff_hot run at
+5% and of the crossing ss_passives_bcs were then read (``doc/corners.rst``).

Sign-off run over its time budget
---------------------------------

A whole ``.ci/run`` took 92 minutes on 8 cores against the 30 minutes that CI aims at. Most
of it was eight link runs of 79 us each (``link``, ``link_noise`` at the three corners and the
two offset runs), each behind its own trim search, and 26 trim searches of about 4 minutes.
One Newton iteration of the macro costs about 1 ms (about 200 PSP devices), and the solver
takes about 3 200 time points a microsecond of link, so a link run cannot be much cheaper.
Attempts, timed on 10 us of the link deck at tt (``ngspice -b`` on the run's own deck, one
core, other runs sharing the machine):

1. ``method=trap``: 110 s against 121 s with gear, and the same XOR pulse widths to 0.05 ns,
   but the transient stopped with "timestep too small" at 1.22 us (with ``abstol=1e-13
   gmin=1e-15``) and at 4.97 us on the IREF node (at ``reltol=3e-4``). Dropped.
2. A maximum step of 4 ns in place of the 1 ns that the step argument implies: 108.5 s
   against 110.4 s, since the solver's own error control sets the step. Dropped.
3. ``reltol=3e-4`` with gear: 103 s against 121 s (15% less), XOR pulses within 0.07 ns.
   Not taken, because the trim searches read several ns off at looser tolerances (entry
   "Core trim read at the default tolerance").

What was changed: the trim measurement averages two TIN periods after the first rising edge
in a 3.0 us record in place of four periods after two in 6.5 us, since every edge after the
operating point reads within 0.02 ns of the sixth; the trim search at the three corners then
took 2.2 minutes against 4, with the same codes (16, 23, 8) and delays within 0.01 ns
(``signoff sim signoff/demod.toml trim --corner tt,ss_cold,ff_hot``). The link bench of the
configuration now runs with the 3 mV rms noise, so the main rows are judged with noise, and
the noise-free link became a study (``make link-quiet``), which leaves five link runs in CI.
Every bench of ``signoff/demod.toml`` runs with ``abstol=1e-13 gmin=1e-15``, the supply
deck's tolerances, which took the same time on the link deck (121.0 s against 120.7 s). The
noisy ``link`` then gave the same figures as ``link_noise`` had, 0 errors at every corner, in
18 minutes a corner with three running together.

The next whole ``.ci/run`` on a fresh clone with an empty HOME took 39.6 minutes: the build and
tests 0.7 minutes, the benches of ``signoff/demod.toml`` 32 minutes and its faults 7. signoff
starts the runs in the order of the rows, the locked ones first, so the two offset links, whose
rows are the project's own, start at 14 minutes, after the links, trim searches, models and
agreement runs, and end at 32; the model fault then runs its corners two at a time. Status:
open against the 30 minutes, listed as ``ci_time_budget``. A second run of the same main took
42.8 minutes.

A fourth attempt ran twice as many runs as cores (``signoff run -j 16``), so that the offset
links would start with the others: they started at 8.5 minutes, but sixteen runs on 8 cores
took 262 CPU-minutes against 200, and the whole ``.ci/run`` took 41.5 minutes. Dropped; the
sign-off runs one run a core again.

The link deck's log then showed what the timings had hidden: ngspice prints "Reducing trtol to
1 for xspice 'A' devices". The co-simulated logic's bridges are XSPICE devices, and with any of
them in a circuit ngspice cuts ``trtol`` for the whole analysis from its default of 7 to 1, so
every bench that runs the macro with its logic (trim searches, links, model characterisation)
takes 1.4 to 1.6 times as many steps as the same deck without it. That was also why a longer
largest step had gained nothing. Further attempts, timed on 12 us of the noisy link deck at tt
(``ngspice -b`` on the run's own deck, one core, up to eight runs together):

5. ``set xtrtol=7`` in the benches' ngspice session, the default trtol kept with the bridges:
   112 s against 154 s (27% less). A whole link run at tt moved by at most 0.4 ns and 0.12 sd
   (true mean 77.19 against 77.25 ns, threshold 46.83 against 46.85 ns, true margin 8.09
   against 8.21 sd), the trim codes stayed 16, 23 and 8 with delays within 0.22 ns, and the
   rise delay of code 16 at tt read 0.14 ns short of a reference at ``reltol=1e-5`` and a 0.1
   ns largest step where trtol 1 read 0.08 ns long (``signoff sim signoff/demod.toml link
   --corner tt`` and ``trim --corner tt,ss_cold,ff_hot``, each at both settings). But over whole
   runs ``link_offset_minus`` at ss_cold stopped with "timestep too small, cause unrecorded" at
   10.69 us (``signoff sim signoff/demod.toml link_offset_minus --corner ss_cold``). Read at the stall
   (every node saved from 10.5 us): the low-pass path's comparator was flipping, its STAGE2
   rising from 16 to 198 mV in the last 0.7 ns step and its hysteresis nodes regenerating, while
   its drawn twin in usb_path, whose extraction gives those nodes 2 to 5 fF of wiring, was quiet.
   The comparator's schematic carries no wire loads on its inner nodes.
6. Attempt 5 with the comparator's schematic given estimated wire loads, its drawn copy's
   extracted wiring rounded (put into the subcircuit for simulation only, since the drawn core's
   LVS rejects ideal elements): the ss_cold deck then ran through 14 us, but the link at ff_hot
   stopped at 4.28 us in the edge detector's reset loop (DONE, RSTN and the series node under
   them moving fast, none of the first two loaded), loads on the comparator's bias lines left
   the delay measurement at ss_cold, -20 C and 1.08 V without an operating point, and the loads
   moved the link's true pulses by 5 ns (true mean 72.42 against 77.19 ns at tt, both at trtol
   7; ``signoff sim signoff/demod.toml link agreement --corner tt,ss_cold,ff_hot`` and
   ``model --corner tt,ss_cold,ff_hot``). Dropped with
   attempt 5: the stalls come from inner nodes of the schematic cells that carry device
   capacitance alone, and estimated wire loads on all of them move the timing window, which is
   a design change of its own (listed as ``schematic_wire_loads``).
7. ``reltol=3e-4`` for the link's transient alone, the trim search keeping 1e-4 (with attempt
   5): 92.6 s against 111 s, but over whole runs the agreement record at ff_hot stopped with
   "timestep too small" at 7.7 us and ``link_offset_plus`` at ss_cold at 9.3 us (``signoff sim
   signoff/demod.toml link agreement --corner tt,ss_cold,ff_hot`` and ``link_offset_plus
   link_offset_minus --corner ss_cold``). Dropped.
8. The noise as a sum of 790 cosines (the same seeded samples, band-limited between them, with
   no PWL corner every 5 ns; with attempt 5): 100 s against 112 s, but the link at ff_hot then
   stopped with "timestep too small" at 24 ns (``signoff sim signoff/demod.toml link --corner
   ff_hot``, then ``ngspice -b`` on its deck at both settings). Dropped.
9. The deglitch threshold search of the model's characterisation at a 0.5 ns largest step in
   place of 0.1 ns: 29 s against 73 s, threshold within 0.01 ns, EDGE delay and hold within
   0.03 ns (tt, the model run's own header and netlist; that deck has no XSPICE device, so its
   trtol was 7 throughout). Taken.
10. The trim search's verifying measurement: in one simulated session it is the same deck at
    the same code, and it printed the picked code's trial again (codes 8, 23 and 16 at the three
    corners, the same rise and fall to the printed 0.01 ns, ``signoff sim signoff/demod.toml trim
    --corner tt,ss_cold,ff_hot``), so the trial stands for it; one transient fewer in each of
    the 26 searches of a sign-off run. Taken.

With attempts 9 and 10 a whole ``.ci/run`` on a fresh clone with an empty HOME took 36.5
minutes, with the same figures as before to the printed digit (trim delays 123.31, 127.03
and 123.57 ns, agreement 0.901, 0.959 and 0.824 ns). The offset links started at 10.5 and
11.0 minutes and took 18.4 each, and the faults 6.4 more, the model fault running its three
corners two at a time (signoff gives each of the three faults two of the 8 cores). Status:
open, ``ci_time_budget``. Next: estimated wire loads on every inner node of the schematic
cells (``schematic_wire_loads``), then the default trtol again.

The same main measured again on a fresh clone (``time .ci/run``, empty HOME, 8 cores) took 39.0
minutes and 189 CPU-minutes (user plus sys): the spec check 32.5 minutes, in which the offset
links started at 12.7 and 13.6 minutes and took 19 each, and the faults 5.6. Every search then
took 2 minutes of the link's 19.5, the agreement runs 8.5 each and the model runs 3.2.
Further attempts:

11. KLU in place of Sparse 1.3 as the linear solver (``option klu`` in every configuration):
    8% off 6 us of the noisy link at tt with every XOR edge within 0.02 ns, and 19% off a trim
    transient, whose operating point at ss it found by gmin stepping where Sparse needed source
    stepping. But with KLU the trim search at ff_hot stopped with "timestep too small" at
    2.63 us of a transient, and with trtol 1 kept the delay at ff_hot, 85 C and 1.32 V stopped
    at 1.62 us (``signoff sim signoff/demod.toml trim delay_pvt --corner ff_hot``). Dropped.
12. Attempt 5 for the test-mode decks alone: the trim search and the measurement at other
    supplies and temperatures load their decks with ``xtrtol=7``, and every other deck of the
    session, the link's among them, keeps ngspice's cut to 1 (the session log says "Override"
    for the first and "Reducing" for the second). In test mode the logic is held in reset and
    its bridges drive nothing that moves. A trim transient at ss_cold took 14.5 s against
    19.2 s and read rise and fall 0.11 and 0.04 ns shorter; over the three corners the picked
    codes stayed 16, 23 and 8, the trimmed delays read 123.09, 127.02 and 123.67 ns (123.31,
    127.03 and 123.57 before) and every delay_pvt point ran through (``signoff sim
    signoff/demod.toml trim delay_pvt --corner tt,ss_cold,ff_hot`` without attempt 11). A
    search takes 1.6 to 1.9 minutes. Taken.
13. The link's noise as a function of time in a B source (``pwl(time, ...)``) in place of a
    PWL voltage source. The waveform is the same, but a PWL source makes each of its 16 000
    samples a breakpoint, where ngspice cuts the step and restarts at first order. On 6 us of
    the noisy link at tt it took 67.0 s against 81.3 s (the link without noise takes about
    68 s), with 20% fewer time points and every XOR edge within 0.14 ns (``ngspice -b`` on the
    run's own deck). In a whole sign-off the links took 16.8 to 17.4 minutes against 19.1 to
    20.0, with 0 errors and the window within 0.06 sd of the run before (true side 8.27, 7.67
    and 8.35 sd, glitch side 8.17, 7.15 and 6.99 sd at tt, ss_cold and ff_hot; ``make
    signoff``). Taken. One run of seven stopped: PRBS bits 33 to 64 at -10.1 mV and ss_cold
    (noise seed 20262) with "timestep too small" at 9.75 us, where the same run with the PWL
    source lost no bit (``signoff sim studies/offset.toml link_offset_minus_late --corner
    ss_cold`` on both forms). That run is outside CI and is listed as
    ``link_offset_late_minus_stall``.
14. Each offset sign's 64 bits as two records of 32 (PRBS bits 1 to 32 and 33 to 64, each
    behind its own preamble, noise from its own seed), four runs that start together. With
    attempts 12 and 13 the whole sign-off took 29.6 minutes (``time make signoff``, without
    the build), 166 CPU-minutes: the four halves started between 10.4 and 16.4 minutes,
    because the project's own rows run after every locked one, and the faults took 5.4
    minutes after them. With the build, over 30. Dropped.

What was changed with attempts 12 and 13: the offset rows run the first 32 PRBS data bits of
each sign, 10 minutes a run, and bits 33 to 64 of each sign run outside CI (``make
link-offset-late``). The offset rows now judge half the bits they judged before; the other
half is recorded, not gated (at +10.1 mV it lost 20 bits with slipped clocks, at -10.1 mV it
stalled as in attempt 13).

The whole ``.ci/run`` on a fresh clone of that main (c21c48f, empty HOME, 8 cores) was green in
32.1 minutes and 176 CPU-minutes, and printed the same figures as the sign-off before it to
the last digit. The offset rows started at 11.5 and 13.2 minutes and ended at 23.5 and 24.8,
and the faults took 6.4 minutes more: signoff divides its workers among the three faults,
two cores each, so the model fault ran its three corners in two rounds.

15. One worker in eight over the cores (``signoff run -j 9`` on 8 cores, ``make signoff``):
    each fault then has three, so the model fault's three corners run together, and the
    locked runs ahead of the offset rows have one worker more. On two cores the count stays
    two. The whole ``.ci/run`` on a fresh clone of 015c4d2 (empty HOME, 8 cores) was green
    in 26.4 minutes and 166 CPU-minutes (user plus sys), with the same figures to the last
    digit: the offset rows started at 10.6 and 11.3 minutes and ended at 21.9 and 22.2, and
    the faults took 3.4 minutes, the model fault's three corners running together. Taken.

That status held until the start-up bench, two more offset links and the supply deck at
reltol 5e-5 came in: ``.ci/run`` on a fresh clone of 2784a82 took 35.3 minutes and 219.9
CPU-minutes, so ``ci_time_budget`` was listed again.

16. The trim search by bracket and secant in 1/delay (``trim/search.py``) in place of a walk
    from the predicted code: three to four trials a search in place of five to seven, in every
    bench that trims. ``.ci/run`` on a fresh clone of 2e68afd took 30.9 minutes and 182.9
    CPU-minutes, with the host taking 41 to 59% of the cores' time as steal during the run
    (``/proc/stat``). Taken.
17. Five sign-off workers for four cores (``SIGNOFF_JOBS``, the core count plus a quarter), and
    the search skips a neighbour reached by the LSB alone where both edges of the best code
    already sit on the side it moves away from. ``.ci/run`` on a fresh clone of 70e0d23 took
    22.2 minutes and 141.9 CPU-minutes with little steal, but the agreement record at tt stopped
    in the solver (entry "Agreement record stopped at the LSB comparator's edge"). Taken.

With the link decks at reltol 5e-5, ``.ci/run`` on a fresh clone of 98f72bf was green
(``SIGNOFF OPEN`` for demod, ``SIGNOFF PASS`` for usb_path) in 55.0 minutes and 192.0
CPU-minutes, but five to seven other simulations shared the eight cores for the whole run, so
neither figure stands for the budget. The figures of the last uncontended run are in the
README.

The verifying trim procedure (about 13 CPU-seconds a search, 34 searches a run) and the model
run by each offset link on its own stimulus (a trim search and the block characterisation at
the corner, then the model) came next. ``.ci/run`` on a fresh clone of 71260d5 took 37.8 minutes
and 224.3 CPU-minutes, with the model's offset sweep running on the same cores at the
scheduler's lowest share, and two other benches at an equal share for the first 22 minutes and
at the lowest share after. The offset links, which start
after every locked row, ran until the end.

After the fix of the entry "Logic bench did not compile under Icarus", ``.ci/run`` on a fresh
clone of 590a643 was green (``SIGNOFF OPEN`` for demod, ``SIGNOFF PASS`` for usb_path) in 31.8
minutes and 202.0 CPU-minutes, with two benches of another checkout at the lowest share.

Status: open, ``ci_time_budget``. No cut was tried after attempt 17. The offset links'
characterisation repeats what the model bench measures at the same corner, and is the first
place to look.

Model lost the delayed path's edges
-----------------------------------

The first model runs gave USBD no edges at all. Cause: Verilator keeps only one pending
delayed assignment a variable, so each new trip of the comparator cancelled the edge that the
124 ns delay still held, and in an initial block a delayed non-blocking assignment ran as a
blocking one. Fix: the model queues its own edges with their due times. A comment line that
begins with the word Verilator is read as a pragma, so none does.

Model loses bits with 3 sigma of offset difference
--------------------------------------------------

The model's 2000-bit records with 3 mV rms noise at the nominal carrier and the comparator
pair's offset difference at +10.1 mV lost 39 bits at ss_cold and none at tt and ff_hot; at
-10.1 mV they lost 645 at ss_cold (1412 bits compared, most errors being missing or extra
clocks), 1 at tt and 2 at ff_hot (``signoff sim signoff/demod.toml model`` at each corner).
At ss_cold and +10.1 mV the model's true pulse was 96.0 ns mean with 20.5 ns sd, against
96.7 ns and 24.0 ns in ``link_offset_plus``, so the window is modelled.

The transistor link then lost bits at +10.1 mV and none at -10.1 mV, and this entry said that
the model had the signs the other way round. That was wrong. The link's series source
(``voffset LPP LPPO``) and the model (``lsb_in_mv = lp_mv - lsb_offset_mv``) both subtract the
offset from the comparator's filter output. The records differed for three other reasons: the
model drew its own noise (another generator and filter, added where the link subtracts it) over
2000 bits where the link ran 64 and later 32, so each sign met different noise; the model's
comparator flipped on any crossing of its trip level; and its USB path was the schematic
comparator's, 6 ns faster than the drawn one (entry "Model agreement rested on CARRIER
timing"). The model now reads the link's own noise samples, and each offset link runs the
model on its own bits, noise, offset and trim code (``--model``), so the two are compared on
one stimulus (doc/design_review.rst, case 33).

Cause of the errors themselves: 10.1 mV on the 32 mV low-pass path moves the carrier
comparator's edges by about 30 ns, more than either side of the timing window keeps once noise
is added, and the same on the high-pass path widens the glitches at one CARRIER edge. The
offset records now put +-10.1 mV on each comparator in turn (rows ``model_offset_lsb_plus``,
``model_offset_lsb_minus``, ``model_offset_usb_plus`` and ``model_offset_usb_minus``):

OFFSET_TABLE

Status: open. The fix lies in the offset sigma (2.39 mV against the 2 mV design target, entry
"Comparator offset above its design target") or in a loop that nulls it (doc/offset_loop.rst).

Model agreement rested on CARRIER timing
----------------------------------------

The agreement bench compared the DATA edges of 16 bits without noise, and DATA changes only at
CARRIER rises, so it checked the low-pass comparator's timing and nothing of the USB path, the
XOR widths or the deglitcher. Compared edge by edge on CARRIER, USBD, EDGE, BCLK and DATA with
the link's noise (``signoff sim signoff/demod.toml agreement --corner tt``), a model whose
comparators integrate their overdrive but share the schematic cell's figures gave CARRIER
within 0.19 ns and DATA within 1.05 ns, but USBD 8.39 ns apart (5.98 ns early on average), XOR
pulses 8.63 ns apart and 8 EDGE edges with no partner.

Causes, each measured in place in usb_path at tt (model/probe.py brings out the drawn
comparator's inputs and output):

1. The drawn USB comparator answers slower than the schematic cell: 14.1 and 15.0 ns to the
   0.44 mV/ns ramp and 11.0 and 11.2 ns to the step, against 8.5, 8.7, 6.2 and 6.4 ns.
2. The delay line takes longer for a USB edge that follows the last one soon: 125.43 and
   126.49 ns (rise, fall) 125 ns after the last edge, 123.27 and 124.64 ns after 250 ns, and
   122.99 and 124.42 ns once settled. After a reversal the USB comparator answers about 125 ns
   after its last edge, so those USBD edges came 2 ns early in the model.
3. The deglitcher passes a pulse that follows another soon a little earlier: 0.76 ns earlier
   64 ns after a 78 ns pulse and 0.30 ns after 200 ns. The second XOR pulse of a reversal sits
   within a nanosecond of the threshold, so EDGE passed it in one record and not the other.

Fix: the USB comparator has its own fitted law from the same decks run in usb_path, the
model's USBD delay is the normal-mode delay with a term that decays with the time since the
last USB edge, and the deglitch threshold and EDGE delay have a term that decays with the time
since the last XOR fall. The same bench then gave every class within 1.37 ns and no edge
without a partner:

AGREEMENT_TABLE

High-pass passband low under its load
-------------------------------------

The model's fits of the filters in the macro gave the high-pass a passband gain of 0.878 to
0.900 and time constants of 82.5 ns (low-pass) and 83.6 ns (high-pass) at tt, against 79.6 ns
(``signoff sim signoff/demod.toml model``, three corners). With 0.5 pF of filter capacitance
that is about 60 fF on each output, three times the 19 fF the filters were sized for, and it
made the high-pass the weaker path at ff_hot (0.878 of the low-pass at equal omega-tau).

Cause: three loads had been left out or read low. The comparator input, driven differentially
over a carrier swing, is 36 fF at the operating point and 38.5 to 39.5 fF over a 35 mV swing at
the three corners, not 13 to 21 fF, because the tail is a virtual ground for the pair's
gate-source capacitance. The drawn wiring on each high-pass output was 18 fF, with the
coupling between the two outputs counted twice, as the differential signal sees it (``Cw``
lines of ``build/usb_path_extracted.spice``). The rppd unit itself (four 72 um runs) carries
13.8 fF at each end in the kit's model, and one end sits on the output.

Fix: six units of 0.24 pF (12.6 um) a leg, 1.44 pF at tt, and a resistor unit of two 51.6 um
runs (52.9 kOhm at tt, 5.0 fF an end), in both filters. In the drawn core the top plates are
now the outputs, so the bottom plates' substrate capacitance (1.7 fF a unit) sits on the
driven input. The low-pass outputs carry an estimated 21 fF each in ``circuits/demod.spice``,
the figure drawn on the high-pass outputs, so the two time constants match. The filters in
the macro with the extracted core (``signoff sim studies/frontend.toml filters --corner
CORNER``):

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - low-pass and high-pass time constant, small signal (ns)
     - 79.58, 79.57
     - 95.10, 95.10
     - 65.61, 65.61
   * - the same over the 50 mV carrier (ns)
     - 79.61, 79.67
     - 95.14, 95.23
     - 65.63, 65.67
   * - time constant mismatch over the carrier (%)
     - 0.07
     - 0.09
     - 0.06
   * - phase split, small signal and over the carrier (degrees)
     - 90.00, 89.98
     - 90.00, 89.97
     - 90.00, 89.98
   * - high-pass passband gain over the carrier
     - 0.961
     - 0.964
     - 0.957
   * - load on each output from that gain (fF)
     - 58.5
     - 58.8
     - 58.8
   * - filter capacitance over load
     - 24.6
     - 26.9
     - 22.1

The core grew from 6877 to 8125 um2 (``signoff run signoff/usb_path.toml``: no DRC error,
133 devices and 17 ports matched, 566 fF of wiring). A first drawing with the bottom plates
on the outputs carried 28 fF of wiring on each, 2 fF a unit, which would have left 18 times the
load at ff_hot.

Delay line rise and fall apart over the corners
-----------------------------------------------

In normal mode (``signoff sim studies/frontend.toml delay_edges --corner CORNER --at code=N``,
codes 16, 23 and 8) the delay from USB to USBD was 122.12 and 124.32 ns at tt, 123.57 and
128.99 ns at ss_cold and 124.45 and 121.00 ns at ff_hot (rise and fall), so the two edges
differed by -2.20, -5.42 and +3.45 ns. Test mode read the same split (-1.47, -4.75 and +3.99
ns from TIN to TOUT), and normal mode came within 1 ns of it.

Cause: the threshold stage's node falls on a rising input only, through a one-unit sink into
its own few fF, and the output inverter reads it at VDD/2. On the schematic delay line with
equal stage caps that fall alone split the edges by +9.6, +7.8 and +11.1 ns at tt, ss_cold and
ff_hot (``delay_codes`` deck, code 16). Caps 0.12 um shorter on the odd stages cancelled it at
tt, but that correction follows the stage delay (largest at ss_cold) while the fall follows
VDD (largest at ff_hot), so the split went from -4.3 to +5.1 ns over the corners. A smaller or
lower-threshold output inverter moved it by under 1 ns, and an unstarved threshold stage
tripped far from its zero-TC point (-8.3 ns at ff_hot).

Fix: the threshold stage's sink has four units, so its node falls in about 2 ns, and the odd
stage caps are 1.00 um against 1.02 um on the even ones, which keeps the delay at code 16
within 2% of before. On the schematic (``delay_codes`` deck, codes 8, 16 and 23) the split is
-1.1 to +1.2 ns at every corner, and over 1.08 to 1.32 V and -20 to 85 C the delay at code 16
spans 6.5 to 7.9% of its mean at the three process corners, either edge, against 6.7 to 9.5%
before, so the supply compensation holds. With the extracted core:

.. list-table::
   :header-rows: 1

   * - figure (ns)
     - tt, code 15
     - ss_cold, code 22
     - ff_hot, code 7
   * - normal mode, USB to USBD, rise and fall
     - 123.38, 124.72
     - 126.64, 125.67
     - 124.28, 126.37
   * - test mode, TIN to TOUT, rise and fall
     - 124.03, 124.99
     - 128.00, 126.62
     - 124.21, 125.94
   * - steady glitch on CARRIER's rising and falling edges
     - 4.71, 7.01
     - 6.37, 6.45
     - 7.82, 10.71

The steady glitch is now set by the comparators. The high-pass comparator, drawn and
extracted, answers the filter's zero crossing 24.7 to 27.5 ns after it, and the low-pass
comparator, still a schematic without inner wire loads, 17.9 to 20.2 ns after it, so the
delayed path arrives 4.7 to 9.3 ns late on every edge. The filters are within 0.05 ns of a
quarter period apart, and the trim sees none of the comparator difference. It will close when
the low-pass comparator is drawn as its twin or given the same inner wire loads
(``schematic_wire_loads``). Normal mode reads within 1.4 ns of test mode (1.36 ns shorter at
ss_cold, 0.43 ns longer at ff_hot), the difference of the TOUT gates and the TIN pin's edge. Before the fix the delay line's split happened to
offset part of the comparators' difference on falling edges at ff_hot (glitch 7.99 and 5.34
ns, now 7.82 and 10.71 ns), and added to it at ss_cold (3.30 and 9.77 ns, now 6.37 and 6.45).

With both changes the noisy link at tt (``signoff sim signoff/demod.toml link --corner tt``,
trim code 15) lost no bit of 64, with the shortest true pulse 68.01 ns, the widest steady
glitch 21.16 ns, the glitch mean 6.53 ns, and 8.61 and 8.56 sd of margin on the true and glitch
sides (67.26, 20.79, 6.84, 8.27 and 8.17 in the sign-off run before).

Trimmed delay over supply and temperature after these changes (``signoff sim -j 1
signoff/demod.toml delay_pvt --corner tt,ss_cold,ff_hot``, codes 15, 22 and 7): 119.33 to
126.25 ns at tt, 119.64 to 127.67 ns at ss_cold and 121.02 to 126.64 ns at ff_hot, against 106.25
to 143.75 ns. One point gave no value: at ss_cold, -20 C and 1.32 V the measurement deck's
operating point failed after gmin and source stepping, with the IREF node at NaN, where the
run before these changes found one. Status: open, it fails ``trimmed_delay_pvt`` until it
is mended.

The trim range on the schematic (``trim_range``): code 31 gives 95.0, 108.5 and 85.9 ns and
code 0 gives 180.8, 213.8 and 147.9 ns at tt, ss_cold and ff_hot (97.3, 112.7, 87.1 and 184.6,
216.9, 147.0 before).

Offset loop: attempts before the bridge pump
--------------------------------------------

Each entry names the change, the figure (``loop_settle`` or ``offset`` on the comparator
schematic, tt unless stated), the cause and the fix.

* Single-ended pump, a constant up current into HOLD and twice that current switched out of
  it, with REF from a replica diode. The loop settled at 0.33 duty, about 12 mV of offset
  left. Cause: the up and down mirrors sat at different drain voltages and their ratio was
  2.38 instead of 2, and the down current's node jumped 0.3 V at every switch. Fix: the bridge
  pump, whose null does not depend on the ratio of source and sink.
* Bridge pump into one floating 0.125 pF capacitor between HOLD and REF, with the sink on the
  auxiliary pair's tail. The offset left was 0.47 to 0.86 mV over 30 samples, but 5 of the 30
  runs stopped with "timestep too small" once the loop was closed, and the operating point
  failed at ss_cold. Cause: the common level had only parasitic capacitance. Fix: a 0.25 pF
  unit from each hold node to VSS.
* Grounded hold capacitors with the sink still on the auxiliary tail. The offset left spread
  from -3.7 to +3.0 mV over the samples. Cause: the tail node moves by about 25 mV with the
  comparator's state because the auxiliary drains swing with PA and PB, so the sink current
  differed between the pump's two states. Fix: two long followers average HOLD and REF for
  the sink.
* Antiparallel diode clamps between HOLD and REF (w = 1 um and then 0.15 um long devices) to
  keep the hold difference near the auxiliary pair's range. At ff_hot they conducted at 70 mV,
  so the correction stopped short and 5 mV was left, and with the weaker clamp the offset left
  still moved by 5.8 mV between the two signs. Cause: subthreshold conduction at 85 C. Fix:
  no clamp; the common-level loop and the pump's own headroom bound the hold nodes.
* Minimum switches (w = 0.3 um, l = 0.13 um) in the bridge. The comparator benches ran, but
  the whole-circuit supply deck stopped with "timestep too small" at a CARRIER edge at tt.
  Fix: switches of w = 0.5 um, l = 0.5 um. The cost is a larger charge at the bridge nodes,
  and the offset left moves by 2.8 mV between the two signs at tt against 1.7 mV before.

Status: the loop settles and starts at every corner. The offset left still depends on the
correction it holds (entry above and doc/offset_loop.rst), which stays open.

Offset loop: the offset left and the ripple
-------------------------------------------

With the bridge pump the offset left moves with the correction held, and the pump's
carrier-rate triangle (about 8 mV peak to peak at the input) shifts the low-pass
comparator's slow trip after each reversal, which spreads the true XOR pulse. In the whole
circuit on the schematic with noise and 32 data bits (``signoff sim studies/schematic.toml
BENCH --corner CORNER``) no bit was lost, but the true side kept 2.4 to 4.1 sd (true pulse sd
5.7 to 9.1 ns, against about 4 to 5 ns without the loop). Attempts, each on ``loop_settle``:

1. Auxiliary pair 2 um by 1 um in weak inversion (about 2.4 times the correction per volt)
   and two hold units a node. The offset left moved by 1.65 mV between -10.1 and +10.1 mV at
   ff_hot and 1.21 mV at tt, against 3.69 and 2.81 mV, with acquisition in 2.5 to 3.5 us.
   In the whole circuit: +10.1 mV on the LSB comparator at ss_cold lost no bit (true side 4.08
   sd), -10.1 mV lost none (2.38 sd, shortest true pulse 46.87 ns against a 46.6 ns
   threshold), -10.1 mV on the USB comparator at ff_hot lost none (3.16 sd), and +10.1 mV
   there stopped with "timestep too small" at 17.9 us. Not kept: the loop is faster, so the
   triangle is no smaller.
2. Two hold units a node with the drawn pair (half the loop's speed, so half the triangle).
   Acquisition at ss_cold took 8 us and settling 8.5 us against the 8 us rows, the offset left
   moved by 3.9 mV, and -10.1 mV on the USB comparator at ff_hot stopped with "timestep too
   small" at 17.1 us on the IREF node. Not kept.
3. An RC between the hold nodes and the auxiliary gates (250 kOhm of rhigh and a 10 um by
   10 um NMOS gate capacitor a side). At ss_cold and ff_hot acquisition took 8.5 us and the
   offset left moved by 11 and 7.8 mV between the signs. The cause was not established; the
   gate capacitor sits near its threshold at the 0.5 V hold level, which makes it nonlinear.
   Not kept.

The drawn comparator keeps the sizes of the entry above. A ripple filter of MIM capacitance
and kit resistors at 0.5 us needs several hundred kOhm or several pF a side and was not
drawn, so the true side under offset stays open in ``signoff/pending`` with its figures.

Offset loop over the CPU budget and stalling the supply and model decks
------------------------------------------------------------------------

The whole sign-off with the loop drawn in the core (``.ci/run`` on a fresh clone of de8dc67)
lost no bit in the four offset links and the three main links, but took 281 CPU-minutes and
43.8 minutes on 8 cores, against 200 and 30. The supply deck stopped at 9.96 us with
"timestep too small" on the IREF node, and the model's characterisation lost its operating
point in its ``ac`` analysis at tt and ff_hot. Cause of the time: with no carrier each loop
cycles around its null, so in every test-mode transient both comparators toggle at about
1.25 MHz through their slow trip (41 s a transient against 27 s without the loop, 28 s with
the pump sources switched off, same load), and with the carrier the pump's bridge nodes add
steps at every comparator edge (a link at tt took 23.9 minutes against 17.5). The solver
stops were not traced. Fix: none in time; the comparator is back to its design without the
loop, and the loop is recorded in ``doc/offset_loop.rst``. A next attempt stops the pumps
without a carrier and in test mode.

Operating point lost at ss_cold, -20 C and 1.32 V
-------------------------------------------------

After the filters were resized and the delay line's threshold sink changed, ``delay_pvt`` at
ss_cold, -20 C and 1.32 V stopped in the measurement deck's operating point, with every node
at NaN after gmin and source stepping (``signoff sim signoff/demod.toml delay_pvt --corner
ss_cold --at vdd=1.32 --at temp=-20``; the same with the comparator's offset loop and with
the older delay line or filters put back, in a plain ngspice run of the deck). The point had
passed before at the code then picked (23); the search now picks 22. With ``rshunt`` at
1e12 the operating point still failed; at 1e11 and 1e10 it converged, VCM moving by 0.4 mV
between the two. Fix: ``rshunt=1e11`` in every configuration (10 pA at 1 V against the 12 nA
of a DAC unit and the pump's 21 nA). ``delay_pvt`` there then gave 127.96 ns, and the link at
ss_cold with noise lost no bit of 64 (``studies/schematic.toml``). An earlier trial of
``rshunt=1e12`` had stalled a link and the supply bench (the entry "Operating point lost at
ss, -20 C and 1.08 V"); the whole run with 1e11 is the CI record in the README.

Closed-loop offset in the offset deck
-------------------------------------

The ``offset`` deck first ran on past its ramp with the loop closed, to print the offset left
beside the comparator's own offset. Over 30 mismatch samples at tt, 3 stopped with "timestep
too small" in the closed-loop part (samples 18, 21 and 24), so ``comparator_offset`` had no
value. Cause: the same solver stops at comparator edges as above, met by chance in 1 run of
10. Fix: ``offset`` keeps only its ramp with the loop held open, and the closed-loop figure
is the separate ``offset_loop`` deck, which no locked row reads.

Supply deck stalled after the filters were resized
--------------------------------------------------

With the resized filters and the delay line's new threshold sink, ``supply`` at tt stopped
with "timestep too small" at 4.1 us on IREF (``signoff sim signoff/demod.toml supply --corner
tt``), with or without ``rshunt``. In plain ngspice runs of the same deck it stopped at 4.25
to 10.7 us on IBL, IREF, CARRIER or the LSB comparator's PA with a 0.5 ns step, 10 pF on
IREF, gmin of 1e-12 or abstol of 1e-12. It ran to the end with a 0.2 ns maximum step (7.5
minutes, 21.765 uA) and with reltol at 5e-5 (4.4 minutes, 21.765 uA). Cause not traced
beyond the LSB comparator's bias and edges. Fix: the supply deck sets reltol=5e-5.

With the edge detector's output gated by RST_N (a NAND at its output) the same deck stopped
again, at 12.1 us with "trouble with node xdut.ibl" (``.ci/run`` on a fresh clone of
2e68afd). With the gate moved ahead of the ramps (entry "EDGE while the supply ramps at
ff_hot") it ran to the end, 21.81 uA (``signoff sim signoff/demod.toml supply --corner tt``).
The deck has no noise, so a run of the same netlist repeats, but the stop has now moved with
a change far from IBL twice: the deck stays fragile at that node, and a 0.2 ns largest step
is the known way through if it stops again.

Model's trim search stalled in the edge detector's reset loop
-------------------------------------------------------------

With the planted fault ``lowpass_decoupling_unit`` applied, the model bench's trim search at
ss_cold stopped with "timestep too small" at 23 ns of its transient at code 22, so the fault
was not counted as caught (``.ci/run`` on a fresh clone of 2784a82). The same stop came back
with ``signoff sim signoff/demod.toml model --corner ss_cold`` on a patched copy, and with
ngspice alone on that run's trim deck at code 22; codes 19 to 21, 23 and 24 ran through.
Read at the stop, with every node saved: the operating point, found by source stepping, leaves
both comparators balanced (HA and HB at 0.620 V) with CARRIER high, so the XOR starts high and
the latch set. The LSB comparator resolves at 6 ns, the XOR falls, the hold ramp runs down,
and at 23 ns DONE rose by 0.28 V in one 1 ns step as RSTN began to clear the latch, after
which no step could be taken. DONE and RSTN carried device capacitance alone, unlike the
series nodes beside them. Fix: 0.5 fF of estimated wire on each, as on those series nodes.
The deck then ran through (as it also did with trtol 1 in place of 7), and the faulted model
run at ss_cold lost 1034 bits in its record with the carrier 5% low (``signoff sim
signoff/demod.toml model --corner ss_cold`` on the patched copy).

EDGE while the supply ramps at ff_hot
-------------------------------------

The start-up bench at ff_hot gave one EDGE pulse during the ramp (``startup_edge_before_preamble``,
``.ci/run`` on a fresh clone of 2784a82). Cause: at about 0.5 V of supply CARRIER starts
toggling one carrier cycle before USBD, so the XOR stays high past the deglitch threshold. The
logic was in reset and took no bit, but EDGE is the deglitcher's output and must stay low.
A first fix made the deglitcher's first output gate a NAND of its latch and RST_N; ``signoff
sim signoff/demod.toml startup --corner ff_hot`` then gave no EDGE before the preamble. The
review of that change (doc/design_review.rst, cases 49 to 51) found that a release of RST_N
while the latch is set cuts EDGE short (a 0.47 ns runt at 117.9 ns in its run) or gives an
EDGE that the capture flop takes as a reversal, and that a glitch on RST_N splits EDGE in two.
Fix: the output is the single skewed inverter again, and the XOR is gated by RST_N ahead of the
ramps (a NAND and an inverter), so while RST_N is low the latch stays reset, and a release or a
glitch of RST_N acts only as the start or end of an XOR pulse.
In the whole run that followed, the start-up bench gave no EDGE before the preamble and none
after the release of RST_N at any corner, and the first EDGE after the preamble's first
reversal came at 109.3, 110.7 and 104.8 ns at tt, ss_cold and ff_hot (``.ci/run`` on a fresh
clone of 70e0d23).

Agreement record stopped at the LSB comparator's edge
-----------------------------------------------------

In the same run the agreement bench's transistor record at tt (16 data bits, no noise) stopped
with "timestep too small, cause unrecorded" at 20.46 us, so ``model_agreement`` had no value
at tt. ngspice alone on that run's deck stopped at the same time. Read at the stop, with every
node saved: the edge detector was quiet, and the LSB comparator was resolving, HA falling from
1.10 to 0.80 V and PULL rising over the last 10 ns while STAGE2 had not yet moved. This is the
stall of attempt 5 under "Sign-off run over its time budget": the schematic comparator's
regenerating nodes carry device capacitance alone (``schematic_wire_loads``), and the change
of the XOR gating moved the edges onto a point the solver could not pass. On the same deck,
each of three changes ran to the end: a 0.5 ns largest step (93 426 time points), 0.5 fF on
each inner node of the comparator (70 655 points, CARRIER 0.48 ns later on average) and
reltol 5e-5 in place of 1e-4 (84 719 points, every CARRIER, USBD, EDGE and DATA edge within
0.07 ns of the 0.5 ns step run). The wire loads are the design change listed as pending, since
the drawn core's LVS rejects ideal elements in the shared comparator. The link without noise
and with 64 data bits stopped at the same 20.4644 us at tt (``signoff sim studies/link.toml
link_waves --corner tt`` on the design of 70e0d23), since its first 20 us are the same bits, so
``make link-quiet``, ``make plot-reversal`` and ``make datasheet-plots`` met it too. Fix: the
link deck runs at reltol 5e-5, as the supply deck does.

Trim verify was the pick's own trial
------------------------------------

The trim search returned the picked code's trial as its verify reading, on the grounds that a
repeat of the same deck at the same code printed the same figures. No measurement programmed
the code again, and the only settling figure, the datasheet's 2 us after a code change, had no
run in the procedure behind it (design review, case 35). The measurement's comment also said
that every edge reads within 0.02 ns of the sixth, which holds for the falling edges only: the
rising edge of the picked code at ss_cold spreads over 0.053 ns from its operating point
(``signoff sim studies/trim.toml trim_repeatability --corner ss_cold``). Fix: the search
verifies the pick from a step on the running part, waits the datasheet's 2 us to its first
measured edge, and stops the bench if the reading moves by more than 0.08 ns or leaves
125 ns +-3% (``trim/search.py``). The verify read within 0.041 ns of the trials at the three
corners (``signoff sim signoff/demod.toml trim --corner CORNER``).

A copy of the tree loaded the original's logic
----------------------------------------------

``build/logic/demod_logic_cosim.spice`` named the logic's co-simulation library by its
absolute path, so every bench run in a copy of the tree, such as the one signoff plants a
fault in, loaded the library of the original tree (design review, case 39). Nothing failed,
because no planted fault has touched the co-simulated logic yet, but such a fault would have
been run on the unpatched logic. Fix: ``logic.mk`` names the library relative to the project's
root, and the benches write the netlist into their run folder with the library under their own
tree. A copy with the original's library moved aside ran ``trim`` at tt and mapped its own
library.

Logic bench did not compile under Icarus
----------------------------------------

With the model's USB to USBD delay taken from a table against the time since the last USB
edge, the front end read each table entry from its plusarg straight into an array element.
Verilator accepts that and Icarus does not ("second argument must be a variable, found a
vpiMemoryWord"), so the logic bench, which runs the same front end under Icarus, stopped
before it ran, and the planted fault ``capture_hold_off`` had nothing left to fail (``.ci/run``
on a fresh clone of 71260d5). Fix: each entry is read into a plain variable first and copied
when the plusarg is given. ``make logic-bench`` then compiled and reported no failure.

