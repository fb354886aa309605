Offset loop of the comparators (built, measured, not kept)
==========================================================

We built a slow duty-cycle loop into each comparator to null its DC error, drew it in the
core, and ran the whole sign-off with it. It met its purpose: with the pair's offset
difference at plus and minus 3 sigma on the weaker path and 3 mV rms of noise, no bit was
lost at ss_cold or ff_hot. It is not in the product because the whole sign-off then took
281 CPU-minutes and 43.8 minutes on 8 cores against 200 and 30, and because the supply deck
and the model's characterisation stopped in the solver. The circuit stays in the history at
de8dc67 (``circuits/comparator.spice``, ``layout/usb_path.py``, ``benches/loop_*.sp``) for
the next attempt. What follows records the design and what it gave.

Why
---

The XOR sees the difference of the two comparators' offsets. With the measured sigma of
2.39 mV a comparator, 3 sigma of the pair's difference is 10.1 mV. On the weaker path
(32 mV peak, the low-pass at ss_cold and the high-pass at ff_hot) that moves one edge
polarity by about 26 ns, widens the steady glitches on that polarity and shortens the true
pulse on alternate reversals. The window keeps its noise margin while the pair's
difference stays under about 4 mV at 3 sigma on the weaker path.

How it worked
-------------

On a sine with no DC, a comparator with symmetric hysteresis gives exactly 50% duty, and an
input-referred DC error Vos moves the duty to 1/2 - asin(Vos/A)/pi for a peak A. So the
duty at the output measures the whole DC error of the path.

* A bridge charge pump: one long PMOS source (about 21 nA from IB) and one NMOS sink, steered
  by OUT through four 0.5 um by 0.5 um switches. While OUT is high the source charges HOLD and
  the sink discharges REF, and while OUT is low the two swap, so HOLD - REF integrates the duty
  error and a source-sink mismatch moves only the common level.
* Two long followers average HOLD and REF into the sink's gate, which sets the common level
  near 0.45 V (ff_hot) to 0.7 V (ss_cold). Each node has a 0.25 pF cap_cmim unit to VSS.
* An NMOS auxiliary pair (0.5 um by 4 um, 0.75 uA tail) with its drains on the preamplifier
  outputs and its gates on HOLD and REF gives about 20 mV of correction range at the input.

The loop is an integrator with tau = pi A C / (2 k Ip), where k is the correction per volt of
hold difference. Note that tau grows with A. The pump leaves a carrier-rate triangle of
pi A T / (4 tau) peak to peak on the correction, about 8 mV at the input as built, which turns
at the comparator's own switching instants. At a reversal the pump runs one way for an extra
part of a half cycle and moves the slow low-pass ramp's trip, which spreads the true XOR
pulse. The hold nodes started equal from a ``.ic`` line (written into the extraction by the
finger merge), so every link acquired its full offset during the idle bits and preamble.

Results
-------

Comparator benches on the schematic (``signoff sim signoff/demod.toml BENCH --corner
CORNER`` at de8dc67):

=====================================  =======  =======  =======
figure                                 tt       ss_cold  ff_hot
=====================================  =======  =======  =======
acquisition of 10.1 mV, zero start     3.5 us   5 us     3 us
settling after a 20.2 mV step          4.5 us   5.5 us   3 us
overshoot after the step (mV)          0.019    0.053    0.042
start-up after a 10 us VDD ramp        6.5 us   14.5 us  0 us
=====================================  =======  =======  =======

The offset left moved by 2.8 to 3.7 mV between -10.1 and +10.1 mV of added offset, because
the bridge nodes carry a charge in proportion to the hold difference at every edge. With
the loop held open the comparator's own offset was 2.35 mV sigma over 30 samples at tt.

The whole sign-off on a fresh clone of de8dc67 (``.ci/run``, drawn core extracted with the
loop):

======================================  ======  =====  =======  ========  ========
run                                     corner  bits   shortest widest    margins,
                                                lost   true ns  glitch ns true/glitch sd
======================================  ======  =====  =======  ========  ========
link                                    tt      0/64   62.29    22.97     6.39/8.09
link                                    ss_cold 0/64   66.60    22.52     7.79/7.53
link                                    ff_hot  0/64   59.89    22.97     4.62/8.02
+10.1 mV on the LSB comparator          ss_cold 0/32   64.91    28.40     4.58/6.72
-10.1 mV on the LSB comparator          ss_cold 0/32   58.65    26.88     3.88/6.25
+10.1 mV on the USB comparator          ff_hot  0/32   59.93    23.00     4.59/6.26
-10.1 mV on the USB comparator          ff_hot  0/32   60.38    26.31     4.76/7.39
======================================  ======  =====  =======  ========  ========

Without the loop the same offsets lost 3 of 32 bits on the LSB comparator at ss_cold and 5
of 32 on the USB comparator at ff_hot (the records in the README).

Why it was not kept
-------------------

* CPU time. With no carrier (every trim transient) each loop cycles around its null, so both
  comparators toggle at about 1.25 MHz, and a test-mode transient took 41 s against 27 s
  without the loop under the same load (28 s with the pump sources switched off). Every link
  took 30 to 31 minutes in that sign-off against 15 to 20 before, though three to four other
  simulations shared the machine for part of it; a link at tt alone took 23.9 minutes with
  the loop against 17.5 without. The whole run took 281 CPU-minutes.
* Solver stops. The supply deck stopped at 9.96 us on the IREF node, and the model's
  characterisation lost its operating point at tt and ff_hot, in the same run.
* No carrier. The idle cycling clocks the logic and fires EDGE between frames (review
  case 42).

A next attempt needs the pumps stopped without a carrier and in test mode (a gate from TEST
and from carrier activity), which also removes most of the CPU cost, and a ripple filter
that stays linear at the hold level.

Cost
----

14 devices and two 0.25 pF hold units a comparator, drawn inside the 8125 um2 core without
growing it. The supply row was 22.04 uA at tt on the schematic (``signoff sim
studies/schematic.toml supply --corner tt``), against 21.86 uA without the loop.
