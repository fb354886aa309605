hailink-demod datasheet
=======================

hailink-demod is a non-coherent BPSK demodulator hard macro on IHP SG13G2 for the downlink of
an implanted neural stimulator. It takes a 2 MHz carrier from the receive coil and returns a
1 Mbps bit clock (BCLK) and data (DATA), with no PLL and no oscillator, from one 1.2 V supply and
a 1 uA reference current. The transmitter encodes differentially, so a carrier phase reversal
at a bit boundary is a one and a bit with no reversal is a zero. The scheme is the dual-band
filtering of "An ultra-low power BPSK demodulator with dual band filtering for implantable
biomedical devices" (Wilkerson, Seo, Seo and Kang), section 2.

Operation
---------

::

                 +-- lowpass --- comparator (LSB) ------------------ CARRIER ---+-------------+
    INP/INN -----+                                                     |        |             |
     (coil)      +-- highpass -- comparator (USB) -- mux -- delay_line -- XOR -- deglitch -- EDGE -+-> logic --> BCLK
                                                      ^ TEST, TIN  ^ TRIM[4:0]              |            DATA
                                                                   +--> TOUT (TEST=1)       |
    IREF --> bias: mirrors to both comparators, delay DAC, deglitch, VCM   trimmed current --+

The input is split by a first-order RC low-pass and a first-order RC high-pass built from the
same rppd and cap_cmim units, with their corner at the carrier, so the two paths are 90 degrees
apart at any frequency. Each path drives a continuous-time comparator with hysteresis. The
high-pass (upper-sideband) path is delayed by a quarter carrier period (125 ns) in a
current-starved inverter chain whose bias is set by a 5-bit DAC (TRIM[4:0]). In steady state
the two comparator outputs then line up and their XOR stays low.

A phase reversal leaves a pulse of about 80 ns at the XOR, while comparator and delay errors
leave glitches of 6 to 9 ns on the carrier edges. A current-starved one-shot with a threshold of
about 47 ns, biased from the delay line's trimmed current so that it tracks the delay, passes
only the true pulses as EDGE, and a latch holds EDGE for at least 16 ns. RST_N low gates
the XOR ahead of the one-shot, so EDGE stays low in reset. A second XOR pulse of
51 to 54 ns follows each reversal by about 145 ns and also crosses the threshold, and the logic
merges its EDGE with the first.

The logic is clocked by the low-pass comparator's output (CARRIER), two carrier cycles a bit.
EDGE sets a capture flop, two CARRIER flops synchronise it, and acceptance restarts the bit
counter and marks the bit as a one. BCLK is the counter itself. Before the first reversal the
counter runs free and DATA reads zeros.

Figure 1 shows the nodes around three preamble reversals at tt, where USBD is the delayed
high-pass path. It is ``scripts/plot_reversal.py`` on the waveforms of ``signoff sim
studies/link.toml link_noise_waves --corner tt`` at 307a9a8 (the link with 3 mV rms of noise,
extracted usb_path, the other blocks from their schematics), since the same link without
noise stops at tt on this design (section Timing window). The figures of this section are
those of the section Timing window.

.. figure:: datasheet_reversal.png

   Figure 1. Pins, low-pass output, CARRIER, delayed path (USBD), XOR, EDGE, BCLK and DATA
   around three reversals (dashed lines: bit boundaries of the transmitter), tt, 3 mV rms of
   noise.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - pin
     - direction
     - description
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
   * - INP, INN
     - analog in
     - receive coil secondary, 50 mV peak differential at the pins. Each pin is biased to
       VCM (about 0.33 V) through about 100 kOhm of rppd inside, so the coil must float.
   * - IREF
     - analog in
     - 1.0 uA reference current from the system, sunk into a diode-connected NMOS (0.9 to
       1.1 uA over the corners)
   * - TRIM[4:0]
     - in
     - delay trim, held static. Code 0 gives the longest delay and 31 the shortest.
   * - TEST
     - in
     - 1 selects test mode (section Test mode), 0 for normal operation
   * - TIN
     - in
     - test-mode input, a 1 MHz square wave. It is held low in normal operation.
   * - TOUT
     - out
     - delay line output in test mode, held low otherwise
   * - RST_N
     - in
     - asynchronous reset of the logic, low active, from the system's power-on reset. It also
       gates the XOR ahead of the deglitcher's ramps, so EDGE stays low.
   * - BCLK
     - out
     - bit clock, about 1 MHz
   * - DATA
     - out
     - recovered bit, valid at the rising edge of BCLK

Digital pins are CMOS at VDD. Every result below was simulated with the inputs driven through
1 kOhm with 2 ns edges and each output loaded with 50 fF.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - condition
     - value
     - note
   * - supply VDD
     - 1.08 to 1.32 V
     -
   * - temperature
     - -20 to 85 C
     -
   * - IREF
     - 1.0 uA
     - 0.9 uA at ss_cold and 1.1 uA at ff_hot in the corners below
   * - carrier
     - 2 MHz
     - BPSK, reversals at bit boundaries
   * - bit rate
     - 1 Mbps
     - two carrier cycles a bit, differentially encoded
   * - input amplitude
     - 50 mV peak differential
     - at the pins, at tt
   * - input network
     - coil pair
     - 10 uH and 10 uH, k = 0.5, Q = 10 at 2 MHz, driven from 1 kOhm
   * - trim code
     - as picked at 1.2 V and 27 C
     - held over supply and temperature

The corners are tt (1.2 V, 27 C), ss_cold (ss MOS, wcs resistor and capacitor, 1.08 V, -20 C)
and ff_hot (ff MOS, bcs resistor and capacitor, 1.32 V, 85 C). In the link runs the source
amplitude that gives 50 mV peak at the pins at tt is held at every corner.

Results
-------

The drawn core usb_path (the high-pass filter, the USB comparator, the test mux and the delay
line) is simulated as its extraction. The low-pass path, the LSB comparator, the deglitcher,
the bias and the logic are not drawn yet and are simulated from their schematics with
estimated wire loads. In the column *from*, *extracted* marks a transistor bench that holds
the extracted usb_path, *schematic* one that holds no part of it, and *model* a figure of the
real-number model, whose parameters the same run takes from the transistor blocks at the
corner. Every figure below was printed by one whole ``signoff run signoff/demod.toml``, the
sign-off that ``.ci/run`` runs (``make test`` on a fresh clone of 71260d5, 8 cores), except the
core row, which comes from ``signoff run signoff/usb_path.toml`` in the same CI run. The offset
rows are open (section Open items). Each bench can be
rerun alone with ``signoff sim signoff/demod.toml BENCH --corner CORNER``. The link bench runs
with 3 mV rms of white noise to 10 MHz at the pins from a fixed seed.

.. list-table::
   :header-rows: 1
   :widths: 30 14 12 12 12 9 11

   * - row of the specification
     - limit
     - tt
     - ss_cold
     - ff_hot
     - from
     - run
   * - bit errors, 64 PRBS-7 bits at 50 mV with noise (data_typical, data_every_corner)
     - 0
     - 0 (64 compared)
     - 0 (64 compared)
     - 0 (64 compared)
     - extracted
     - ``link``
   * - trim code picked at 1.2 V and 27 C (design target, not a row)
     - 3 to 28
     - 15
     - 22
     - 7
     - extracted
     - ``trim``, ``link``
   * - delay after trim at 1.2 V and 27 C (trim_accuracy)
     - 121.25 to 128.75 ns
     - 123.907 ns
     - 124.692 ns
     - 127.120 ns
     - extracted
     - ``trim``
   * - trimmed delay over 1.08 to 1.32 V and -20 to 85 C (trimmed_delay_pvt)
     - 106.25 to 143.75 ns
     - 119.332 to 126.234 ns
     - 119.633 to 127.676 ns
     - 120.990 to 126.616 ns
     - extracted
     - ``delay_pvt``
   * - delay at code 31 (trim_range_short)
     - 125 ns or less
     - 95.0268 ns
     - 108.466 ns
     - 85.8679 ns
     - schematic
     - ``trim_range``
   * - delay at code 0 (trim_range_long)
     - 125 ns or more
     - 180.74 ns
     - 213.719 ns
     - 147.853 ns
     - schematic
     - ``trim_range``
   * - comparator offset sigma, 30 mismatch samples (comparator_offset)
     - 4 mV or less
     - 2.387807 mV
     - tt only
     - tt only
     - schematic
     - ``offset``
   * - supply current, VDD plus IREF, logic on transistors (supply_current)
     - 40 uA or less (stretch 25)
     - 21.8066 uA
     - tt only
     - tt only
     - extracted
     - ``supply``
   * - model errors over 2000 bits with noise, carrier -5% and +5% (model_carrier_low, model_carrier_high)
     - 0
     - 0, 0
     - 0, 0
     - 0, 0
     - model
     - ``model``
   * - the same at carrier -10% and +10%, stretch
     - 0
     - 0, 0
     - 0, 0
     - 0, 0
     - model
     - ``model``
   * - fewest bits in one model record (model_bits)
     - 2000 or more
     - 2000
     - 2000
     - 2000
     - model
     - ``model``
   * - recovered-data edge times, model against transistors, 16 bits (model_agreement)
     - 15 ns or less
     - 1.044 ns
     - 1.040 ns
     - 0.968 ns
     - model and extracted
     - ``agreement``
   * - failed checks of the self-checking logic bench (logic_bench)
     - 0
     - 0
     - one run
     - one run
     - RTL and model
     - ``logic_bench``
   * - outputs unknown after reset, Icarus (logic_reset)
     - 0
     - 0
     - one run
     - one run
     - RTL and cells
     - ``logic_reset``
   * - routing and DRC violations of the routed logic (flow_routing)
     - 0
     - 0
     - one run
     - one run
     - routed logic
     - ``flow``
   * - worst setup and hold slack, 5% derate, slow corner (flow_setup_slow, flow_hold_slow)
     - 0 ns or more
     - 19.215 ns, 0.342 ns
     - one run
     - one run
     - routed logic
     - ``flow``
   * - the same, fast corner (flow_setup_fast, flow_hold_fast)
     - 0 ns or more
     - 19.659 ns, 0.143 ns
     - one run
     - one run
     - routed logic
     - ``flow``
   * - delay of the drawn core alone after trim (usb_path_trim_accuracy)
     - 121.25 to 128.75 ns
     - 123.848 ns
     - 124.593 ns
     - 127.079 ns
     - extracted
     - ``trim`` of usb_path.toml

The offset and supply rows are specified at typical alone, so only tt is run. The trim rows
read the whole macro in test mode, and the core row drives usb_path alone with bench mirrors
in place of the bias cell. The delays at code 0 and 31 are taken at the corner's own supply
and temperature. The logic bench, the reset test and the flow are one run each; the flow's
script times its own slow and fast corners, and its setup slack is set by the 20 ns bound on
the asynchronous paths (the register paths keep about 226 ns). The flow's DRC runs the kit's
deck without its density rules, which belong to the chip after fill.

The model's window keeps, with the link's noise, at least 7.90 sd on the true side and 9.59 sd
on the glitch side at carrier -5% over the three corners, and 10.93 and 5.20 sd at +5%. At -10%
and +10% the sides keep 7.23 and 4.89 sd or more (``model`` in the same CI run). Its true pulse runs about
5 ns short of the transistors' without noise: 75.43 and 77.74 ns mean at ss_cold and ff_hot
against 80.24 and 82.49 ns (``signoff sim studies/datasheet.toml model_quiet --corner CORNER``,
a 2000-bit record at the nominal carrier without noise, and the link table of the section
Timing window, both on the design of 70e0d23). At tt the model gives 74.06 ns, and the
transistor link without noise has no figure there. The agreement bench sends 16 bits with the
link's own noise samples through both and pairs every edge: CARRIER, USBD, BCLK and DATA and
the XOR pulse widths agree within 0.19 to 2.30 ns at the three corners, while 2 to 4 EDGE
pulses of the transistors (on second XOR pulses after a reversal) have no partner in the
model, so the EDGE class reads 146 to 155 ns (``agreement`` in the same CI run).

Timing window
-------------

The link bench prints both sides of the timing window: the shortest true XOR pulse must stay
above the deglitch threshold, and the widest steady glitch below it. The design targets are
4.5 sd on each side with 3 mV rms of noise and an EDGE of at least 10 ns. The table below
comes from ``signoff sim -j 3 studies/link.toml link_waves --corner tt,ss_cold,ff_hot`` at
eb9544f, the design of 70e0d23 (the ``link`` bench without noise and with its waveforms kept,
extracted usb_path, the link runs of ``make datasheet-plots``). At tt that link stopped with
"timestep too small" at 20.4644 us, as the agreement bench's link did in CI
(``doc/failures.rst``, Noise-free link stops at tt), so tt has no row. Times in ns.

.. list-table::
   :header-rows: 1

   * - corner (trim code)
     - bit errors (bits compared)
     - shortest true pulse
     - true pulse mean, sd
     - threshold seen in the run
     - true side margin (ns; sd)
     - widest steady glitch
     - steady glitch mean, sd (count)
     - glitch side margin (ns; sd)
     - widest second pulse (merged by the logic)
     - narrowest EDGE
   * - ss_cold (22)
     - 0 (64)
     - 79.83
     - 80.24, 0.40
     - 46.51
     - 33.33; 84.25
     - 6.78
     - 6.00, 1.22 (273)
     - 39.72; 33.29
     - 50.77
     - 21.54
   * - ff_hot (7)
     - 0 (64)
     - 81.55
     - 82.49, 0.92
     - 46.65
     - 34.89; 39.16
     - 10.71
     - 9.14, 1.43 (273)
     - 35.95; 26.20
     - 54.78
     - 23.95

The margins in sd are the distance from the threshold in units of the population's own sd.
Figure 2 was drawn by ``make datasheet-plots`` at 8876585 from an earlier design, with a tt
run, and was not redrawn, because the script draws all three corners or none.

.. figure:: datasheet_window.png

   Figure 2. Both sides of the timing window at each corner, earlier design (8876585). The
   black line is the threshold measured in the run (EDGE rise minus XOR rise on the true
   pulses). The numbers are the margins to the shortest true pulse and to the widest steady
   glitch.

With 3 mV rms of white noise to 10 MHz at the pins (``link`` of the sign-off, fixed seed, in
the CI run of the section Results) the link loses no bit at any corner, and the true side keeps
8.25 to 11.41 sd and the glitch side 6.38 to 8.80 sd (shortest true pulse 67.61 to 73.66 ns,
widest steady glitch 19.34 to 27.86 ns, threshold 46.56 to 47.54 ns). With the carrier at -5% and +5% and the same noise at ss_cold and
ff_hot (``make study-carrier-noise``) no bit is lost and each side keeps 5.25 sd or more. Over
30 mismatch samples at tt (``make link-mismatch``, 32 data bits each) 29 samples lost no bit
on an earlier design and one stopped in the solver, and that one, run alone on this design,
lost no bit. The same 30 samples with 3 mV rms of noise at ss_cold (``make
link-mismatch-noise``) lost no bit in the 28 that ran through, but 7 of them keep less than
4.5 sd on the true side (2.05 sd at the least, a true pulse 1.03 ns above the threshold) and 2
on the glitch side (2.70 sd at the least), and 2 samples stopped in the solver. These studies
are recorded in ``doc/corners.rst``.

Supply current
--------------

The macro draws 21.8066 uA from VDD and IREF together at tt, 1.2 V and 27 C, averaged over 8 us
of running data with the logic as the kit's transistor-level standard cells (``supply`` in the
CI run of the section Results, extracted usb_path). The design budget is 8 uA for
each comparator, 4 uA for the delay line, 2 uA for the deglitcher, 2 uA plus IREF for the bias,
and under 1 uA for the logic.

Bit clock and data timing
-------------------------

BCLK and DATA are flop outputs clocked by the rising edge of CARRIER, so both change only at a
CARRIER rise. Between reversals BCLK toggles on every CARRIER rise, which gives a 1 us period
at 50% duty. When a reversal is accepted, BCLK is forced low and DATA is set to one, and BCLK
rises on the next CARRIER rise. For a zero, DATA falls at the CARRIER rise where BCLK falls.
DATA therefore changes only while BCLK falls or is low and is held while BCLK is high, so it
should be sampled on the rising edge of BCLK.

A reversal adds or drops half a carrier cycle, and acceptance lands on the second CARRIER rise
after EDGE wherever the free-running count then stands, so the BCLK period moves around
reversals. For example, in Figure 1 the reversal at 9.0 us gives EDGE at 9.11 us. The CARRIER
rise at 9.47 us takes it into the synchroniser while BCLK falls as between reversals, and DATA
reads zero for a while. The rise at 9.97 us accepts it (DATA rises), and the BCLK rise of that
bit follows at 10.21 us, a shortened carrier period later. DATA is only defined at the BCLK
rises.

The table gives two sources. The directed RTL test (``make check-rtl``,
``tests/rtl/demod_logic_tb.sv``) runs the logic against an ideal carrier at eight phases, with
each way of holding a level at a reversal and with a second EDGE 115 and 170 ns after the
first; it prints the period, the latency and the setup, but not the high, low and hold times.
The link columns come from the ``link_waves.npz`` of link runs with 64 data bits on the
extracted usb_path and the logic co-simulated from its RTL, counted from the first reversal of
the preamble: ``signoff sim studies/link.toml link_waves`` at ss_cold and ff_hot, and, since
that run stops at tt (section Timing window), ``link_noise_waves`` at tt, the same link with
3 mV rms of noise (at eb9544f and 307a9a8, both the design of 70e0d23). The table was written by
``scripts/bclk_timing.py --rtl build/logic/check_rtl.log "tt with noise=..." ss_cold=...
ff_hot=...`` on those runs (``make datasheet-plots`` runs the same script on its three
noise-free link runs).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - parameter
     - RTL test
     - link, tt with noise
     - link, ss_cold
     - link, ff_hot
   * - BCLK period
     - 0.75 to 1.59 us
     - 0.733 to 1.405 us
     - 0.736 to 1.411 us
     - 0.742 to 1.400 us
   * - BCLK high
     -
     - 398 to 522 ns
     - 412 to 514 ns
     - 400 to 508 ns
   * - BCLK low
     -
     - 235 to 1001 ns
     - 236 to 999 ns
     - 242 to 1000 ns
   * - DATA valid before the BCLK rise
     - 250 ns or more
     - 225 ns or more
     - 236 ns or more
     - 242 ns or more
   * - DATA held after the BCLK rise
     -
     - 398 ns or more
     - 412 ns or more
     - 400 ns or more
   * - latency, bit boundary at the transmitter to the BCLK rise of that bit
     - 1.00 to 1.72 us
     - 1.056 to 1.473 us
     - 1.064 to 1.475 us
     - 1.059 to 1.459 us

The RTL test fails when DATA is valid for less than 90 ns before a BCLK rise, which is the
design's own bound. In the link the shortest setup is one shortened carrier period at a
reversal, a little under the 250 ns of the ideal carrier (225 ns at tt with noise). RST_N low holds BCLK, DATA and the
deglitcher's EDGE low, so nothing that the two paths do while the supply ramps reaches the
logic. After RST_N rises and before the first reversal, BCLK runs free and DATA reads zeros, so the
receiver must frame the data from the preamble. The link benches send idle zeros, 8 preamble
ones and then the data, and compare the data bits only.

A reversal that falls within about 45 degrees of a carrier zero crossing at the pins can make
the LSB comparator hold a level long, and then every other bit of a run of ones is lost. The
coil of the link bench turns the transmitter's reversal into a step near a carrier peak, and
moving the transmitter's reversal 15 to 90 degrees off its zero crossing lost no bit (``make
study-phase``, ``doc/failures.rst``). Another coil network must be checked for this.

Trim
----

The delay is trimmed once per part in test mode at 1.2 V and 27 C, and the code is then held
over supply and temperature. The production procedure (``python3 -m trim``) does this:

1. Drive TEST = 1 and a 1 MHz square wave on TIN.
2. Measure the rising and falling delays from TIN to TOUT at 50% of VDD, averaged over two
   periods, and take the edge delay that is farther from 125 ns. After every code change,
   let 2 us pass before the first measured edge.
3. Measure code 16, and predict the code from a delay proportional to 1/(26 + code), since
   the DAC's fixed share is 26 units.
4. Measure the predicted code. Then close a bracket: between the highest code that reads
   above 125 ns and the lowest that reads at or below it (or an end of the range), take the
   code where the line through those two readings, drawn in 1/delay against the code, meets
   125 ns, or the middle code if that point falls outside; while one side is still open,
   predict from the reading nearest 125 ns by the DAC law. Stop once the two codes are
   adjacent.
5. Measure each neighbour of the code nearest 125 ns that is not measured yet, until the
   nearest code has both neighbours measured, so that a step back in the delay at a DAC carry
   beside the bracket is still found. A neighbour reached by the LSB alone (the even code
   below an odd code, the odd code above an even one) moves both edges the same way, so it
   is skipped where both edges of the nearest code already sit on the side it moves away
   from. Pick the nearest code. Since the delay falls monotonically with the code (below),
   the pick is the code nearest 125 ns of all 32.
6. Verify the pick. Program the end of the range farther from it (code 31 for a pick of 15
   or less, code 0 otherwise), then step the pins to the picked code on the running part and
   measure as in step 2, with the first measured edge 2 us after the step. The part fails
   trim if either edge differs from the pick's own reading by more than 0.08 ns, or if the
   reading lies outside 121.25 to 128.75 ns.

In simulation, steps 3 to 5 are one ngspice session of three or four transients, each from an
operating point found with the code already on the TRIM pins. That is the settled part, so
their window opens 0.75 us after the start (the second and third rises, the first and second
falls) and needs no wait. The verify is a deck of its own in the same session, in which the
pins hold the far code through the operating point and step to the pick with TIN's first
rise at 0.5 us. Its window takes the rises at 2.5 and 3.5 us and the falls at 3.0 and 4.0 us,
so its first measured edge comes exactly the 2 us of step 2 after the step. A failed verify
stops the bench with an error, so every row of that bench fails. The test path adds under
1 ns.

The 2 us covers the largest code step. With the code stepped from 31 to 0 at ss_cold, a
window opened 0.75 us after the step reads 0.9 ns long, and one opened 2 us after it reads
within 0.02 ns (design review, case 28). After the verify's own steps (31 to 15 at tt, 0 to
22 at ss_cold, 31 to 7 at ff_hot), the rising edge reads 0.14 ns long at tt and 0.22 ns long
at ff_hot 1 us after the step, and every edge 1.5 us after it reads within 0.023 ns of the
settled mean, which is inside the solver's spread of single edges. From 2 us on the readings
no longer move with the time since the step, and what is left is that spread, described next (``signoff sim studies/trim.toml trim_repeatability --corner CORNER``,
run at tt, ss_cold and ff_hot).

The 0.08 ns of step 6 is the measurement's repeatability in simulation. In the same runs the
two-period readings of the settled pick, from its operating point and from 2 us after a step,
spread over 0.032, 0.074 and 0.055 ns at tt, ss_cold and ff_hot, each time on the rising edge,
because the solver's time points fall differently on each edge. A single edge reads within
0.06 ns of the others from the operating point.

The search and its verify at each corner are listed below (``signoff sim signoff/demod.toml
trim --corner CORNER``, one corner at a time, extracted usb_path). CPU is what the bench
process spent in the trials and in the verify, ngspice included.

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes measured
     - Pick
     - Trial rise, fall (ns)
     - Verify from
     - Verify rise, fall (ns)
     - Difference (ns)
     - CPU trials, verify (s)
   * - tt
     - 16, 15, 14
     - 15
     - 123.90, 124.92
     - 31
     - 123.907, 124.924
     - 0.007
     - 30.4, 13.5
   * - ss_cold
     - 16, 21, 22, 23
     - 22
     - 125.19, 124.70
     - 0
     - 125.163, 124.692
     - 0.028
     - 35.0, 14.7
   * - ff_hot
     - 16, 9, 7, 8
     - 7
     - 125.44, 127.12
     - 31
     - 125.401, 127.120
     - 0.041
     - 34.3, 12.2

The verify is a 4.5 us record against 3.0 us for a trial, with eight TIN edges to simulate
against five, so it adds 36 to 44% to the CPU time of a search, 12 to 15 s. The search runs
in 34 runs of a whole CI pass (``trim`` and ``link`` at three corners, ``delay_pvt`` at twelve
points, the four offset links, ``model`` and ``agreement`` at three corners, the core's
``trim`` in ``signoff/usb_path.toml`` and the faulted model at three corners), which puts the
verify's cost at about 8 CPU-minutes a pass. The picks leave at least 7 codes to spare at
either end. At ff_hot code 6 is skipped, as code 7 reads 125.44 and 127.12 ns. Over the 648
delay curves of the unit test (a + b / I, 95 to 180 ns at code 16, the MSB up to 0.9 units
short, the edges up to 5 ns apart) the search picked the nearest code with at most 6
transients, under 3.7 on average, and with the MSB 1.5 units short, a step back at the carry,
it found code 15 beside a bracket of 16 and 17 (``python3 -m pytest tests/test_trim.py``).

On the extracted core the delay falls monotonically with the code at every corner, by 1.3 to
3.2% a code for each edge, with the largest step at the long end (codes 0 to 1, or 1 to 2 for
the falling edge at ff_hot) and about 2% a code near 125 ns (``delay_code_sweep``, below). The rising and falling delays of a picked code differ by up to 1.7 ns (ff_hot), and the
procedure judges the one farther from 125 ns. For example, at ff_hot code 7 gives 125.44 ns
rising and 127.12 ns falling, code 8 gives 122.63 and 124.11 ns, and code 7 is picked because
its worse edge is 2.12 ns off against 2.37 ns (the same run).

Figure 3 shows the delay at every code on the extracted core alone and Figure 4 the trimmed
macro over supply and temperature, both from ``signoff sim studies/datasheet.toml
delay_code_sweep delay_grid --corner tt,ss_cold,ff_hot`` at 289b9a9 (the design of 70e0d23),
the delay runs of ``make datasheet-plots``, drawn by ``scripts/datasheet_plots.py plot`` without
its link runs (section Timing window).

.. figure:: datasheet_delay_codes.png

   Figure 3. Delay against TRIM[4:0] at 1.2 V and 27 C for each process corner, extracted
   usb_path alone in test mode with bench mirrors in place of the bias cell
   (``delay_code_sweep``). The circles mark the code that the trim search picks on the
   whole macro (``delay_grid``).

.. figure:: datasheet_delay_pvt.png

   Figure 4. Delay of the whole macro in test mode with the code picked at 1.2 V and 27 C, at
   1.08, 1.2 and 1.32 V and -20, 27 and 85 C (``delay_grid``, extracted usb_path). The dashed
   lines are the limits of 125 ns +-15%.

With the code held, the trimmed delay stays within 119.332 to 126.563 ns at tt, 119.633 to
127.676 ns at ss_cold and 120.990 to 127.327 ns at ff_hot over the nine points, against the
limits of 106.25 to 143.75 ns. The largest drift is at ss_cold, where the delay rises by 8.0 ns
from 85 C to -20 C at 1.08 V. The four outer points at each corner are the ones that the row
trimmed_delay_pvt judges (``delay_pvt``), and the grid printed the same four figures at each
corner as that row in the results table.

Test mode
---------

With TEST = 1 the delay line takes its input from TIN instead of the USB comparator, and TOUT
follows the delay line output. TOUT is held low while TEST = 0. The delay line also feeds the
XOR in test mode, so BCLK and DATA carry no data then. TIN must be held low in normal
operation, and TEST must be low before the preamble starts.

Area
----

The drawn core usb_path measures 8125 um2 with 566 fF of extracted wiring, no DRC error in the
kit's deck and an LVS match of 133 devices and 17 ports (``signoff run signoff/usb_path.toml``).
Figure 5 shows its layout. The low-pass filter, the LSB comparator, the deglitcher, the bias
and the logic are not drawn yet, so the area of the macro and its pin placement are not known.
The logic synthesises to 292 um2 of sg13g2_stdcell cells (Yosys on the typical Liberty, before
placement, ``build/logic/yosys.log``).

.. figure:: usb_path_layout.png

   Figure 5. Layout of usb_path (``make layout-png``).

Offset tolerance
----------------

The comparators are untrimmed, so the difference of their input offsets moves the XOR's edges.
Figure 6 gives the model's bit errors over 2000 PRBS bits with 3 mV rms of noise (the link
bench's own samples) against that difference on each comparator, in steps of its sigma
(3.37 mV, from 2.39 mV a comparator). No bit is lost within 1 sigma at every corner, and
within 2 sigma except at ff_hot (2 errors at +2 sigma on the LSB comparator, 7 and 17 at +2
and -2 sigma on the USB comparator). At 3 sigma bits are lost at every corner
(``make model-offset-sweep`` at 71260d5, ``doc/model_offset_sweep.csv``).

.. figure:: datasheet_model_offset.png

   Figure 6. Model bit errors in 2000 against the comparator pair's offset difference
   (``scripts/model_offset_plot.py``).

Open items
----------

The macro is not released. These items stand in ``signoff/pending``:

* With the comparator pair's offset difference at 3 sigma of that difference (10.1 mV, from
  2.39 mV sigma a comparator) on the weaker path and 3 mV rms of noise, the transistor link
  loses bits in its first 32 PRBS data bits: 1 with
  +10.1 mV on the LSB comparator at ss_cold (none at -10.1 mV), and 2 and 6 with +10.1 and
  -10.1 mV on the USB comparator at ff_hot. Each lost bit read is a zero taken as a one after a
  glitch crossed the deglitch threshold; no CARRIER pulse was lost. A duty-cycle offset loop in
  each comparator removed every such loss but doubled the simulation time of the sign-off
  (``doc/offset_loop.rst``), so it is not in this release.
* The model with the link's own noise and the same offset difference on each comparator loses
  bits over 2000 at every corner: 4, 2, 6 and 22 at tt (LSB +, LSB -, USB +, USB -), 19, 19, 6
  and 8 at ss_cold, 29, 7, 157 and 347 at ff_hot (the CI run of the section Results). Figure 6
  gives its errors against the offset.
* The model's EDGE pulses on second XOR pulses after a reversal differ from the transistors'
  (section Results), against the design target of a few ns on every edge class.
* One of the 30 mismatch samples of ``make link-mismatch`` stopped with "timestep too small"
  on an earlier design. Run alone on this design it lost no bit. With noise at ss_cold two of
  the 30 samples (14 and 24) stopped the same way, and the others keep less than the 4.5 sd
  design target in 7 samples on the true side and 2 on the glitch side.
* Bits 33 to 64 of the offset record at -10.1 mV (``make link-offset-late``) stopped in the
  solver with "timestep too small"; with the noise as a PWL source the same record lost no bit.
* The inner nodes of the comparator and of the edge detector are simulated with device
  capacitance alone; estimated wire loads stand on the top level's nets and the edge
  detector's series nodes only. Loads read off the drawn comparator moved the link's true
  pulses by 5 ns at tt (a link run outside CI, ``doc/failures.rst``), so the timing window's
  figures above may move once every inner node is loaded.
* Design targets are missed while their rows are met. The comparator offset sigma is 2.39 mV
  against 2 mV (the row's limit is 4 mV), the deglitch threshold moves 4.6 to 5.5% against the
  trimmed delay over supply against 5%, and the comparator hysteresis is 5.13 mV at one
  crossing of the ranges against 4 to 5 mV.

Later work adds a 4 Mbps mode at the same carrier.
