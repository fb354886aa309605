Offset loop of the comparators
==============================

Each comparator nulls its own DC error with a slow loop on the duty cycle of its output, so
the comparators stay untrimmed. The loop is inside the ``comparator`` cell and works the same
way in the low-pass comparator (CARRIER) and in the high-pass one (USB).

Why
---

The XOR sees the difference of the two comparators' offsets. With the measured sigma of
2.39 mV a comparator, 3 sigma of the pair's difference is 10.1 mV. On the weaker path
(32 mV peak, the low-pass at ss_cold and the high-pass at ff_hot) that moves one edge
polarity by about 26 ns, which widens the steady glitches and shortens the true pulse on
alternate reversals. It also moves the far trip point (offset plus hysteresis) to about
14.6 mV, into the 15 to 17 mV lobe that the low-pass output makes after a reversal, so noise
decides whether CARRIER makes that pulse. With 3 mV rms of noise the link lost bits at
ss_cold. The window holds its noise margin while the pair's difference stays under about
4 mV at 3 sigma on the weaker path.

How it works
------------

On a sine with no DC, a comparator with symmetric hysteresis gives exactly 50% duty. An
input-referred DC error Vos moves the duty to 1/2 - asin(Vos/A)/pi for a peak A, so the duty
at the output measures the whole DC error of the path: the input pair, the loads, the
hysteresis stage, any skew of the output stages and any DC on the filter output.

The loop has three parts.

* A bridge charge pump. One PMOS source (xpu) and one NMOS sink (xpd) are steered by OUT and
  MID. While OUT is high the source charges HOLD and the sink discharges REF, and while OUT
  is low the two swap. The difference HOLD - REF therefore integrates the duty error. A
  mismatch between source and sink moves only the common level of the two nodes, so the
  null does not depend on how well an up current matches a down current.
* A common-level loop. Two long followers (xfa, xfb) average HOLD and REF into CMS, which
  drives the sink. The sink then takes exactly what the source gives, with the hold nodes
  near 0.45 V at ff_hot and 0.7 V at ss_cold.
* An auxiliary NMOS pair (xaa, xab) with its drains on the preamplifier outputs PB and PA and
  its gates on HOLD and REF. HOLD above REF pulls PB down, which the comparator takes as a
  lower INP, so the feedback is negative. Its tail of 0.75 uA against the input pair's gm
  gives about 20 mV of correction range at the input. The pair is long, so 100 mV of hold
  difference gives 14 to 16 mV of correction.

Each hold node has a 0.25 pF cap_cmim unit to VSS. The loop is an integrator with the time
constant

    tau = pi A C / (2 k Ip)

where k is the correction per volt of hold difference and Ip the pump current. At A = 32 mV
tau is about 1.5 to 2 us. Note that tau grows with A, so the stronger path acquires more
slowly. The pump leaves a carrier-rate triangle on the correction of pi A T / (4 tau) peak to
peak at the input (6.3 mV for tau = 2 us; about 8 mV as built). It turns at the comparator's
own switching instants, so right after a trip the full hysteresis holds and the margin
against chatter is unchanged, but at a reversal the pump runs one way for an extra part of
a half cycle, which moves the slow low-pass ramp's trip and spreads the true XOR pulse.
There is no separate ripple filter: a 0.5 us RC of kit resistors and cap_cmim needs several
hundred kOhm or several pF a side, and one with an NMOS gate capacitor was tried and not kept
(``doc/failures.rst``).

The common level of the hold nodes is set by the subcircuit's ``.ic`` line at 0.5 V when an
operating point is solved. With OUT static at the operating point the pump drives the hold
difference to its stops, and the solver did not find that point at ss_cold without it. The
same line starts the correction at zero in every bench except ``loop_startup``, which
starts both nodes at 0 V. Magic's extraction of the drawn core drops the line, so
``layout/merge_fingers.py`` writes it into the extracted usb_path for holdu and refu. Every
whole-circuit run therefore starts with zero correction and acquires its full offset during
the frame's idle bits and preamble.

With no carrier the loop cycles around its null: the correction sweeps the hysteresis, the
comparator toggles at a few hundred kHz, and EDGE can fire, so BCLK and DATA carry no
information until the preamble. A gate that stops the pumps without a carrier is not built.

Ports and test
--------------

The subcircuit line is ``.subckt comparator INP INN OUT IB HOLD REF VDD VSS``.

====  =======================================================================
port  use
====  =======================================================================
HOLD  hold node on the gate of xaa; a local net (HOLDL, HOLDU) in the macro
REF   hold node on the gate of xab; a local net (REFL, REFU) in the macro
====  =======================================================================

Nothing outside the comparator connects to HOLD or REF. A bench opens the loop by tying HOLD
to REF with a 0 V source, which sets the correction to zero. ``offset`` (the comparator's own
offset, ``comparator_offset``), ``comparator_speed``, ``filters`` and the model's comparator
deck do so.

Three benches close the loop. Like every configuration they run with ``rshunt`` at
100 GOhm (10 pA at 1 V), without which the solver stopped at comparator edges.

* ``offset_loop`` sends a 2 MHz sine of 32 mV peak through 10 kOhm for 12 us and prints the
  offset left (``loop_residual_mv``) from the duty of the last two periods.
* ``loop_settle`` drives the comparator through the low-pass filter's own impedance
  (149 kOhm with 0.5 pF) at 32 mV peak, with a series offset of -10.1 mV that steps to
  +10.1 mV at 12 us, and loads it with 30 fF and an inverter. It takes the offset left in each
  carrier period from the duty, and prints the time to acquire from zero correction, the time
  to settle after the step and the overshoot.
* ``loop_startup`` ramps VDD from 0 V over 10 us with the hold capacitors discharged, IREF and
  the carrier present and -10.1 mV of series offset, and reports how long after the ramp the
  offset left takes to settle.

A period counts as settled when its offset left is within 1 mV of the mean of the last two
periods of the run.

Results
-------

Schematic of the comparator and the bias cell, ``signoff sim signoff/demod.toml BENCH
--corner CORNER``:

=====================================  =======  =======  =======  =====
figure                                 tt       ss_cold  ff_hot   row
=====================================  =======  =======  =======  =====
acquisition from zero correction       3.5 us   5 us     3 us     8 us
settling after the 20.2 mV step        4 us     5.5 us   3 us     8 us
overshoot after the step               0.01 mV  0.01 mV  0.04 mV  1 mV
offset left at -10.1 mV                -0.24    -1.93    1.00 mV
offset left at +10.1 mV                2.57     1.05     4.69 mV
offset left, no added offset           1.13     -0.55    2.82 mV
start-up after VDD is up               6.5 us   14 us    0 us     20 us
=====================================  =======  =======  =======  =====

The start-up figure is 0 where the loop had already settled during the ramp. At ss_cold the
common level of the hold nodes is still charging when VDD is up, so the offset left swings
to +3.9 mV before it settles. Over 27 mismatch samples at tt (the ``offset`` deck run on
with the loop closed after its ramp, ``signoff sim signoff/demod.toml offset --corner tt``) the offset left was 0.99 mV mean with 0.33 mV sigma, against 2.43 mV
sigma with the loop open, so the pair's difference is about 1.4 mV at 3 sigma plus the
difference of the two comparators' mean. The other 3 samples stopped the solver with the
loop closed, which is why the closed-loop figure now has a bench of its own (doc/failures.rst).

With the loop held open, the comparator's own offset is 2.35 mV sigma over 30 samples at tt
(``signoff sim signoff/demod.toml offset --corner tt``, 2.39 mV before the loop), and
``comparator_speed`` gives ramp answers of 8.8 to 9.2 ns, step
answers of 6.4 to 7.2 ns and 4.3 to 4.5 mV of hysteresis over the three corners
(``signoff sim studies/design.toml comparator_speed``). The model's characterisation at tt
with the same open loop read 4.46 mV of hysteresis and ramp answers of 8.78 and 9.00 ns, and
its 2000-bit records at carrier -10, -5, +5 and +10% lost no bit (``signoff sim
studies/schematic.toml model --corner tt``).

The whole circuit with usb_path from its schematic (``signoff sim studies/schematic.toml
link_offset_plus --corner ss_cold``: noise of 3 mV rms, +10.1 mV on the low-pass comparator,
32 data bits) lost no bit. The sign-off's ``link_offset_plus`` on the extracted core without
the loop lost 3 of the same 32. It printed a shortest
true pulse of 59.31 ns, a widest glitch of 26.72 ns, 3.03 sd of margin on the true side and
7.62 sd on the glitch side. The main link at tt (``signoff sim studies/schematic.toml link --corner tt``, noise
and no added offset) lost none of 64 bits, with a shortest true pulse of 60.99 ns, a widest
glitch of 16.71 ns, and 5.55 sd and 12.76 sd of margin on the true and glitch sides.

Open points
-----------

* The offset left still depends on the correction held. It moves by 2.8 to 3.7 mV between the
  two signs of the 10.1 mV offset, so the pump's two states are not equal. The switches' own
  capacitance at the bridge nodes (UP, DN) carries a charge proportional to HOLD - REF from
  one hold node to the other at every edge (the steps at each OUT edge on the hold
  difference), and the source's output conductance does the same. Minimum-length switches
  halved that term (1.7 mV at tt) but stopped the whole-circuit transient, so they are now
  0.5 um long.
* The hold difference carries a carrier-rate triangle of about 55 mV peak to peak at tt, about
  8 mV at the input. It turns at the comparator's switching instants, so it narrows the span
  between the two trip points on the sine rather than adding offset, but it is larger than the
  4 mV that the plan allowed for.
* The true side of the timing window kept 3.03 sd in the offset run above, under the 4.5 sd
  design target.
* The same link with -10.1 mV (``link_offset_minus`` in ``studies/schematic.toml`` at
  ss_cold) stopped with "timestep too small" at 43.1 us of its 47 us with ``rshunt`` at
  1 TOhm. With 100 GOhm it ran to the end and lost no bit (``doc/failures.rst``).

Cost
----

The loop adds 14 devices, two of them the 0.25 pF hold capacitors (about 330 um2 of
cap_cmim). The auxiliary pair's 0.37 uA a side takes the place of half of each bleed, so the
bleeds are now one unit of xndb each. The supply row at tt is 22.04 uA with both comparators
carrying the loop (``signoff sim studies/schematic.toml supply --corner tt``), against
21.86 uA before, 40 uA and the 25 uA stretch.
