# hailink-demod

hailink-demod is a non-coherent BPSK demodulator hard macro on IHP SG13G2 for the downlink
of an implanted neural stimulator. It takes a 2 MHz carrier from the receive coil and
recovers a 1 Mbps bit clock and data with no PLL and no oscillator, from one 1.2 V supply.
The transmitter encodes differentially, so each carrier phase reversal marks a one.

The scheme follows "An ultra-low power BPSK demodulator with dual band filtering for
implantable biomedical devices" (Wilkerson, Seo, Seo and Kang), section 2.

```
             +-- lowpass --- comparator (LSB) ---------------------- CARRIER ----+-------------+
INP/INN -----+                                                         |        |             |
 (coil)      +-- highpass -- comparator (USB) -- mux -- delay_line --- XOR -- deglitch -- EDGE -+-> logic --> BCLK
                                                  ^ TEST, TIN  ^ TRIM[4:0]              |             DATA
                                                               +--> TOUT (TEST=1)        |
IREF --> bias: mirrors to both comparators, delay DAC, deglitch, VCM    trimmed current ---+
```

A first-order low-pass and a first-order high-pass, built from the same rppd and cap_cmim units
with their corner at the carrier, put the two paths 90 degrees apart. The high-pass path is
delayed by a quarter period (125 ns) so that in steady state the XOR of the two comparator
outputs stays low. A phase reversal leaves a pulse of 78 to 82 ns (mean) at the XOR, while
comparator and delay errors leave glitches of 7 to 9 ns (mean, `link` with noise at the three
corners in the CI run below). A current-starved one-shot with a threshold of 43 to 49 ns over
the corners and supplies (`edge_threshold`), biased from the delay line's trimmed current,
passes only the true pulses as EDGE, and a latch holds EDGE for at least 16 ns. The second XOR
pulse that follows each reversal (51 to 54 ns mean) also crosses the threshold, and the logic
merges its EDGE with the first. The logic, clocked by the low-pass comparator (CARRIER), turns
EDGE into the bit clock BCLK and the bit DATA that is valid at its rising edge.

## Pins

| pin | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, -20 to 85 C |
| INP, INN | analog in | receive coil, 50 mV peak differential; biased to VCM (about 0.33 V) inside |
| IREF | analog in | 1.0 uA reference sunk into a diode NMOS (0.9 to 1.1 uA over the corners) |
| TRIM[4:0] | in | delay trim; 0 is the longest delay, 31 the shortest, 16 the middle |
| TEST, TIN | in | TEST = 1 routes the square wave on TIN through the delay line to TOUT |
| TOUT | out | delay line output in test mode, held low otherwise |
| RST_N | in | asynchronous logic reset; low also gates the XOR ahead of the deglitcher, so EDGE stays low |
| BCLK, DATA | out | bit clock, and the bit that is valid at its rising edge |

## Results

The datasheet for integrators, with the pins, operating conditions, results at each corner,
the timing window, BCLK and DATA timing, trim and test mode, is `doc/datasheet.rst`; its
plots are made by `make datasheet-plots`.

The drawn core usb_path (the high-pass filter, the USB comparator, the test mux and the delay
line) is signed off alone in `signoff/usb_path.toml` and simulated as its extraction in every
run of `signoff/demod.toml`. The low-pass path, the LSB comparator, the deglitcher, the bias and
the logic are not drawn yet and are simulated from their schematics with the estimated wire
loads of `circuits/demod.spice`. The column *from* says *extracted* where a transistor bench
simulates the extracted usb_path, *schematic* where it holds no part of it, and *model* for the
real-number model, which takes its parameters from the transistor blocks at the corner in the
same run. Every figure in the table was printed by the whole sign-off of `.ci/run` (`make test`)
on a fresh clone of 71260d5 with 8 cores; a bench reruns alone with `signoff sim
signoff/demod.toml BENCH --corner CORNER`. The link bench runs with 3 mV rms of white noise to
10 MHz at the pins from a fixed seed, so the main rows are judged with noise.

| row of the specification | limit | tt | ss_cold | ff_hot | from | run |
|---|---|---|---|---|---|---|
| bit errors, 64 PRBS bits at 50 mV with noise (data_typical, data_every_corner) | 0 | 0 (64 compared) | 0 (64 compared) | 0 (64 compared) | extracted | `link` |
| trim code picked at 1.2 V, 27 C | 3 to 28 | 15 | 22 | 7 | extracted | `trim`, `link` |
| delay after trim at 1.2 V, 27 C (trim_accuracy) | 121.25 to 128.75 ns | 123.907 ns | 124.692 ns | 127.120 ns | extracted | `trim` |
| trimmed delay over 1.08 to 1.32 V and -20 to 85 C (trimmed_delay_pvt) | 106.25 to 143.75 ns | 119.332 to 126.234 ns | 119.633 to 127.676 ns | 120.990 to 126.616 ns | extracted | `delay_pvt` |
| delay at code 31 (trim_range_short) | 125 ns or less | 95.0268 ns | 108.466 ns | 85.8679 ns | schematic | `trim_range` |
| delay at code 0 (trim_range_long) | 125 ns or more | 180.74 ns | 213.719 ns | 147.853 ns | schematic | `trim_range` |
| comparator offset sigma, 30 samples (comparator_offset) | 4 mV or less | 2.387807 mV | | | schematic | `offset` |
| supply current, VDD plus IREF, logic on transistors (supply_current) | 40 uA or less (stretch 25) | 21.8066 uA | | | extracted | `supply` |
| model errors over 2000 bits with noise, carrier -5% and +5% (model_carrier_low, model_carrier_high) | 0 | 0, 0 | 0, 0 | 0, 0 | model | `model` |
| the same at -10% and +10% (stretch) | 0 | 0, 0 | 0, 0 | 0, 0 | model | `model` |
| fewest bits in one model record (model_bits) | 2000 or more | 2000 | 2000 | 2000 | model | `model` |
| DATA edge times, model against transistors, 16 bits with the link's noise (model_agreement) | 15 ns or less | 1.044 ns | 1.040 ns | 0.968 ns | model, extracted | `agreement` |
| failed checks of the logic bench (logic_bench) | 0 | 0 | | | RTL around the model | `logic_bench` |
| outputs unknown after reset, Icarus (logic_reset) | 0 | 0 | | | RTL and cells | `logic_reset` |
| routing and DRC violations of the routed logic (flow_routing) | 0 | 0 | | | routed logic | `flow` |
| setup and hold slack, slow corner, 5% derate | 0 ns or more | 19.215 ns, 0.342 ns | | | routed logic | `flow` |
| setup and hold slack, fast corner, 5% derate | 0 ns or more | 19.659 ns, 0.143 ns | | | routed logic | `flow` |
| delay of the drawn core alone after trim (usb_path_trim_accuracy) | 121.25 to 128.75 ns | 123.848 ns | 124.593 ns | 127.079 ns | extracted | `trim` of `signoff/usb_path.toml` |

The drawn core (`signoff run signoff/usb_path.toml`, `doc/usb_path_layout.png`): 8125 um2, 566
fF of extracted wiring, no DRC error in the kit's deck, and an LVS match of 133 devices and 17
ports. Its row and these figures come from the filters sized for their load and the delay line's
four-unit threshold sink (`doc/failures.rst`). That CI run ended `SIGNOFF FAIL` for demod,
since the logic bench did not compile under Icarus (the model's front end read a plusarg into
an array element) and the planted fault `capture_hold_off` therefore had nothing to fail; the
fix is in 590a643, whose run is told under Use. The trim search verifies its pick: the code is
programmed again from the far end of the range on the running part, and the reading 2 us later
must agree with the trial within 0.08 ns and lie inside 125 ns +-3% (`doc/datasheet.rst`, Trim). The trim rows of the macro read the whole macro in test mode; the core's own row
drives the core alone with bench mirrors in place of the bias cell. The logic bench, the reset
test and the flow run once; the flow times its own slow and fast corners, and its DRC leaves out
the density rules, which belong to the chip after fill.

The real-number model (`model/`) runs the link bench's transmitter and coil pair, both
first-order filters, the two comparators, the trimmed delay and the deglitcher around the
product logic, built once by Verilator. It sends the link bench's own frame and subtracts the
link's own noise samples at the pins (the same `noise_pwl` waveform, seed and length, read from
a file in the run folder), so one seed gives one waveform in both. Each comparator integrates
its overdrive past its trip level with a leak, down to a floor, and decides when the integral
reaches a charge, then answers after a latch delay (`model/comparator.sv`). `model`
characterises the blocks at its corner (the filters at 2 MHz, the comparator's trip points,
its answers to a 0.44 mV/ns ramp and a step, and its answers to half-sine excursions 0.3, 0.5,
1 and 2 mV past each trip point, the delay at the picked code, the deglitch threshold and EDGE
hold), fits the comparator's law to them and reruns the fitted comparator on the same inputs,
then sends 2000 PRBS bits with 3 mV rms noise at carrier -5, +5, -10 and +10%, and with the
comparator pair's offset difference at plus and minus 3 sigma on each comparator.
`agreement` sends the same 16 bits and the same noise through the transistor link and the
model and compares CARRIER, USBD, EDGE, BCLK and DATA edge by edge and the XOR pulses of each
reversal by width, and each offset link does the same on its own bits, noise and offset
(`--model`).

The link bench also prints both sides of the timing window (ns; design targets: the true
pulse above the threshold and every other pulse below it, 4.5 sd on each side with noise,
EDGE at least 10 ns). The first three lines are the link without noise (`signoff sim
studies/link.toml link_waves --corner tt,ss_cold,ff_hot` at eb9544f, the design of 70e0d23,
the same deck as `make link-quiet`), where tt stopped with "timestep too small" at 20.4644 us
(`doc/failures.rst`), the next three the sign-off's `link` with noise, and the last four the
sign-off's offset rows with the noise, over PRBS data bits 1 to 32. The lines with noise were
printed by `.ci/run` on a fresh clone of 71260d5.

| run | bit errors (bits compared) | shortest true pulse | true pulse mean, sd | threshold seen in the run | true side margin (ns; sd) | widest steady glitch | steady glitch mean, sd | glitch side margin (ns; sd) | widest second pulse (merged by the logic) | narrowest EDGE |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | stopped at 20.4644 us | | | | | | | | | |
| ss_cold | 0 (64) | 79.83 | 80.24, 0.40 | 46.51 | 33.33; 84.25 | 6.78 | 6.00, 1.22 | 39.72; 33.29 | 50.77 | 21.54 |
| ff_hot | 0 (64) | 81.55 | 82.49, 0.92 | 46.65 | 34.89; 39.16 | 10.71 | 9.14, 1.43 | 35.95; 26.20 | 54.78 | 23.95 |
| tt, noise | 0 (64) | 67.95 | 78.02, 3.55 | 47.55 | 20.39; 8.58 | 21.11 | 6.54, 4.78 | 26.44; 8.59 | 62.95 | 17.96 |
| ss_cold, noise | 0 (64) | 67.64 | 79.92, 4.05 | 46.57 | 21.08; 8.24 | 19.34 | 6.82, 4.55 | 27.23; 8.73 | 63.49 | 17.08 |
| ff_hot, noise | 0 (64) | 73.61 | 82.04, 3.10 | 46.72 | 26.90; 11.40 | 27.88 | 9.18, 5.89 | 18.84; 6.37 | 65.77 | 18.09 |
| ss_cold, noise, +10.1 mV on LSB | 1 (32) | 0.00 | 65.89, 40.92 | 45.57 | -45.57; 0.50 | 46.83 | 26.29, 7.85 | -1.26; 2.46 | 128.69 | 17.40 |
| ss_cold, noise, -10.1 mV on LSB | 0 (32) | 0.00 | 65.38, 41.47 | 45.57 | -45.57; 0.48 | 41.88 | 25.61, 7.87 | 3.69; 2.54 | 125.02 | 20.59 |
| ff_hot, noise, +10.1 mV on USB | 2 (32) | 72.27 | 82.08, 3.41 | 46.30 | 25.97; 10.48 | 51.43 | 26.07, 11.69 | -5.14; 1.73 | 86.09 | 18.00 |
| ff_hot, noise, -10.1 mV on USB | 6 (32) | 75.27 | 81.96, 3.98 | 46.24 | 29.03; 8.98 | 55.17 | 28.80, 12.02 | -8.93; 1.45 | 86.32 | 18.02 |

With noise the true side keeps 8.24 to 11.40 sd and the glitch side 6.37 to 8.73 sd at the three
corners, against the 4.5 sd design target. The model keeps 7.90 sd or more on the true side and
5.20 sd or more on the glitch side at carrier -5% and +5%, and at -10% and +10% 7.23 and 4.89 sd
or more (`model` in the same CI run).

In the two LSB lines the true pulse reads 0.00 ns, and the true pulse mean and sd take that
zero in, so they are not margins. On five reversals at +10.1 mV and seven at -10.1 mV no XOR
pulse starts within 70 ns of the usual lag (about 44 ns), where the bench looks for the true
pulse. Either one pulse of 113 to 129 ns starts 144 to 145 ns after the reversal, or a pulse
of 35 to 38 ns at 107 to 110 ns is followed by one of 78 to 87 ns at 170 to 185 ns, and EDGE
rises 191 to 230 ns after the reversal (read off each run's `link_waves.npz` of that CI run).
The bit is still taken, since the logic accepts an EDGE anywhere in the bit.

The offset rows put the pair's offset difference at plus and minus 3 sigma (10.1 mV, 3 times
sqrt(2) times the 2.39 mV sigma of one comparator) on the weaker path at each extreme corner, as
a source in series with the positive input of one comparator: the LSB comparator at ss_cold and
the USB comparator at ff_hot (`--offset-on`). The comparator then sees its filter output (LPP or
HPP) minus the offset, the same sign as the model's. The USB comparator sits in the drawn core,
so `link/offset.py` writes a copy of the usb_path netlist of the run, extracted or schematic,
with the gates of the comparator's input devices moved behind the source, and stops if it finds
other devices than the comparator's own on the filter's output. Each row sends the first 32 PRBS
data bits and keeps its waveforms, and `scripts/lost_bits.py` names the cause of each lost bit.

| row | corner | bit errors (32 compared) | widest glitch against the threshold | lost bits (`scripts/lost_bits.py`) |
|---|---|---|---|---|
| offset_link_lsb_plus | ss_cold | 1 | 46.83 ns, 45.57 ns | 1 glitch through the threshold |
| offset_link_lsb_minus | ss_cold | 0 | 41.88 ns, 45.57 ns | |
| offset_link_usb_plus | ff_hot | 2 | 51.43 ns, 46.30 ns | 2 glitches through the threshold |
| offset_link_usb_minus | ff_hot | 6 | 55.17 ns, 46.24 ns | 4 glitches through the threshold, 2 with no cause found |

No CARRIER pulse was missing or extra in any of them. The figures were printed by `.ci/run` on
a fresh clone of 71260d5, and the causes are `scripts/lost_bits.py` on that run's
`link_waves.npz`.

The offset moves one comparator's edges of one polarity, so the link prints the window's
figures twice more: the true pulses after reversals into + and into -, and the steady
glitches at rising and falling CARRIER edges. Before the filters were resized, +10.1 mV on
the USB comparator at ff_hot lost 5 bits, with the glitches at CARRIER rises reaching 55.60 ns
against a 45.16 ns threshold and those at CARRIER falls 33.13 ns. The true pulse is
the widest XOR pulse that starts within 70 ns of its usual lag after the transmitter's
reversal, so a shortened true pulse is never swapped for a widened glitch in the same window.

A duty-cycle offset loop in each comparator was built, drawn in the core and run through
the whole sign-off (at de8dc67, `doc/offset_loop.rst`). With it, all four offset rows lost no
bit (true side 3.88 to 4.76 sd, glitch side 6.25 to 7.39 sd), but that run took 281
CPU-minutes and 43.8 minutes on 8 cores, and the supply deck and the model's characterisation
stopped in the solver. With no carrier each loop cycles around its null, so both comparators
toggle at about 1.25 MHz in every test-mode transient. The comparator is therefore back to its
design without the loop, and the offset rows stay open.

Bits 33 to 64 of each sign on the LSB comparator run outside CI (`make link-offset-late`): at
+10.1 mV they lost 20 bits with slipped clocks (16 windows held one clock), and at -10.1 mV
the run stopped with "timestep too small" at 9.75 us (listed as
`link_offset_late_minus_stall`); the same records with the noise as a PWL source lost 20 and
0. The model, with the link's own noise samples and the pair's offset difference at plus and minus
3 sigma on each comparator, loses 4, 2, 6 and 22 of 2000 bits at tt (LSB +, LSB -, USB +, USB
-), 19, 19, 6 and 8 at ss_cold and 29, 7, 157 and 347 at ff_hot (`.ci/run` on a fresh clone of
71260d5), and its rows are pending too. `make model-offset-sweep` records the model's errors
against the offset on each path from 0 to 5 sigma at every corner
(`doc/model_offset_sweep.csv`, `doc/datasheet_model_offset.png`).
`make link-offset-corners` runs both signs on both comparators at every corner and +3 sigma
on the weaker path at ss_cold_high and ff_hot_low, and collects one table.

The power-up bench `startup` (`python3 -m link.startup`, 16 us, about 3 CPU-minutes a corner)
ramps VDD from 0 over 5 us with IREF and the carrier's idle bits present, releases RST_N
0.5 us after VDD is up, as the system's power-on reset would, and sends the 8 preamble ones.
It holds the trim code that the search picks at the corner (15 at tt, 22 at ss_cold, 7 at
ff_hot) so that no search runs. EDGE is read against half the present supply once the supply
is above 0.3 V. Figures from `.ci/run` on a fresh clone of 71260d5, on the extracted core:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| EDGE pulses during the ramp and the idle bits (startup_edge_before_preamble) | 0 | 0 | 0 |
| EDGE pulses from the release of RST_N to the preamble (startup_edge_after_reset) | 0 | 0 | 0 |
| CARRIER and USBD rises in the last 2 us of idle bits, 4 sent (startup_carrier_toggles, startup_usbd_toggles) | 4, 4 | 4, 4 | 4, 4 |
| preamble ones lost (startup_preamble) | 0 | 0 | 0 |
| first EDGE after the preamble's first reversal | 109.4 ns | 110.7 ns | 104.9 ns |

Before RST_N gated the XOR (at 2784a82) one EDGE pulse rose at ff_hot at about 0.5 V of
supply, when CARRIER starts toggling one carrier cycle before USBD and the XOR stays high long
enough to pass the deglitcher. With the gate no EDGE rises before the release at any corner.

Every bench of `signoff/demod.toml` and of the studies runs with abstol 1e-13 A and gmin
1e-15 S, without which the supply deck and one mismatch sample stopped at comparator edges.
`signoff/usb_path.toml` sets only `method=gear reltol=1e-4`, so the core's own trim runs at
ngspice's default abstol and gmin. The offset row is met against its 4 mV limit but misses
the 2 mV design target (`doc/failures.rst`). The supply deck and every link deck (the link,
its offset records, the agreement record and the start-up bench) run at reltol 5e-5, half the
sign-off's, since at 1e-4 the supply deck and the link without noise at tt stopped as the LSB
comparator regenerated. Corners, crossings, noise
with the carrier at -5% and +5%, and the 30 mismatch samples at tt without noise and at
ss_cold with noise are recorded in `doc/corners.rst`. At tt one sample stalled on an earlier
design and ran through alone on this one; at ss_cold with noise two samples stalled, and the
28 others lost no bit but keep as little as 2.05 sd on the true side and 2.70 sd on the glitch
side.

Two solver settings keep the sign-off inside its time. The trim procedure loads its test-mode
decks with ngspice's default trtol of 7, which ngspice otherwise cuts to 1 for the whole
analysis once the logic's XSPICE bridges are in the circuit; the logic is held in reset in
test mode, and the trimmed delays moved by 0.22 ns at most. Every other deck keeps the cut. The
link's noise is a function of time in a B source, since a PWL source makes each of its
samples a breakpoint; the waveform is the same, and 6 us of the noisy link at tt ran in 18%
less time (`ngspice -b` on the run's deck).

What stays unmet (the offset rows above, the stalled samples of the mismatch study with
noise, the stalled offset record outside CI, the wire loads of the schematic cells' inner
nodes and three design targets) stands in `signoff/pending` with its figure and reason. Design
failures met so far, with cause and fix, are in `doc/failures.rst`, and the reviews of the
architecture and of its changes are in `doc/design_review.rst`.

## Use

The main job trims the delay at 1.2 V and 27 C and then sends 8 preamble ones and 64 PRBS-7 bits
through the coil pair at 50 mV peak with 3 mV rms of noise, at typical, with the drawn and
extracted usb_path, printing the sent and the recovered bits (17 to 20 minutes, as the
sign-off's `link` at tt took in the last runs):

    make link

It installs the Python packages that it imports, from `requirements.txt`, into the `python3`
it finds (`make python-packages`; `.ci/run` installs the same file). On a fresh clone of
5ece225 with an empty HOME and a new Python venv without NumPy, gdstk or matplotlib first on
the PATH, `make link` installed them, built the logic, the layout and the model, and recovered
all 64 bits in 18.8 minutes (18.8 CPU-minutes, with the machine's other cores busy).

The tests (build from source, including the layout and its extraction, the RTL test, the
Python tests, the tables and the whole sign-off of every configuration in `signoff/`, then
the open items):

    make test

`.ci/run` installs what the tests need and runs `make test`, and prints each run's start and
length from sign-off's run folders (`scripts/bench_times.py`). The last whole run, on a fresh
clone of 590a643 with an empty HOME and 8 cores, took 31.8 minutes and 202.0 CPU-minutes (user
plus sys of `time .ci/run`), over CI's budget of 30 minutes and 200 CPU-minutes (listed as
`ci_time_budget`), with two benches of another checkout running on the same cores at the
scheduler's lowest share. It ended `SIGNOFF OPEN` for demod, every failed row standing in
`signoff/pending`, with all three planted faults caught, and `SIGNOFF PASS` for usb_path. Every
figure of the demod and usb_path rows was the same as in the run on 71260d5 that the tables
above name. The run on 70e0d23, before the verifying trim and the model in the offset links,
took 22.2 minutes and 141.9 CPU-minutes.

Runs kept outside CI are
make targets, each on the extracted core:

| target | what it runs |
|---|---|
| `make crossings` | each block's shortest bench and the link (32 data bits) at the four crossings of the specification's ranges (`doc/corners.rst`) |
| `make link-mismatch` | the link (32 data bits) over 30 fixed-seed mismatch samples at tt, each with its own trim search |
| `make link-mismatch-sample SAMPLE=N` | sample N of `make link-mismatch` alone (signoff gives sample N the ngspice seed N, and the link draws that sample's mismatch itself) |
| `make link-mismatch-noise` | the same 30 samples with 3 mV rms of noise at ss_cold, each with its own trim search and its waveforms kept, then their table (`scripts/mismatch_table.py`, `build/link_mismatch_noise/table.rst`); about 15 CPU-minutes a sample |
| `make study-offset` | the link at tt with the comparator pair's offset difference fixed at +8, -8 and +10.3 mV |
| `make study-carrier` | the link with the carrier at -5% and +5% at every corner |
| `make study-carrier-noise` | the same with 3 mV rms of noise, at ss_cold and ff_hot |
| `make study-phase` | the transmitter's reversal 15, 45 and 90 degrees after its zero crossing, at every corner |
| `make plot-reversal` | the link at tt with and without noise, and a plot of the nodes around three preamble reversals (build/plots/) |
| `make logic-sweep` | the logic against carrier phase and EDGE delay |
| `make link-quiet` | the link without noise at every corner |
| `make link-offset-late` | PRBS data bits 33 to 64 with the pair's offset difference at +10.1 and -10.1 mV and noise, at ss_cold |
| `make link-offset-corners` | the four offset benches of the sign-off (each sign on each comparator, with noise, 32 data bits) at every corner, `link_offset_lsb_plus` at ss_cold_high and `link_offset_usb_plus` at ff_hot_low, then one table of bit errors, window figures by polarity and lost bits (`build/link_offset_corners/summary.md`) |
| `make lost-bits` | the cause of each lost bit in the saved link runs under `LOST_BITS_RUNS` (by default those of `make link-offset-corners`) |
| `make startup` | the power-up bench at every corner |
| `make model-offset-sweep` | the model's bit errors over 2000 bits with the link's noise against the pair's offset difference on each comparator, 0 to 5 sigma both ways, at every corner, then `doc/model_offset_sweep.csv` and `doc/datasheet_model_offset.png` |
| `make model-agreement-quiet` | the agreement bench and the four offset links' agreement without noise, at every corner |
| `make datasheet-plots` | the link at every corner with its waveforms, the delay per code and the trimmed delay over supply and temperature (`studies/datasheet.toml`), then the datasheet's plots in doc/ and its BCLK and DATA timing table (`scripts/bclk_timing.py`) |
| `make layout`, `make layout-png` | the drawn core (build/usb_path.gds), its extraction, and `doc/usb_path_layout.png` |

The block design benches (`comparator_speed`, `delay_codes`, `edge_threshold`) run on the
schematic with `signoff sim studies/design.toml BENCH --corner CORNER`.

## Tools

The project needs the sign-off command `signoff`, installed on the machine. Only its last
line `SIGNOFF PASS` is a sign-off. Until every row is built and met it ends with
`SIGNOFF OPEN`, which lists what stands in `signoff/pending`.

It also uses ngspice 45 with its shared library (the trim procedure drives one ngspice session
through it), Verilator (through ngspice's vlnggen, and for the model), Yosys with read_slang,
Icarus Verilog (the logic bench and reset test), OpenROAD-flow-scripts in `$FLOW_HOME` with the
kit's platform (the logic's flow) and the kit's KLayout DRC deck, KLayout (the kit's PCells, run
by `layout/pcells.py`, and the layout picture), Python 3.11 with NumPy, pytest, gdstk (the
layout script) and matplotlib (plots), at the versions in `requirements.txt`, and the IHP SG13G2
kit under `$PDK_ROOT`. DRC, LVS and extraction are signoff's own (KLayout's kit deck, Magic and
netgen).

## Layout of the sources

| folder | contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block; demod.spice is the top, usb_path.spice the upper-sideband core |
| rtl/ | the recovery logic in SystemVerilog and its co-simulation wrapper |
| model/ | the real-number SystemVerilog model of the analog path, its characterisation and its benches `model` and `agreement` |
| flow/ | the OpenROAD flow script of the logic, its configuration and clock constraints |
| benches/ | ngspice decks run by signoff |
| trim/ | the production trim procedure and its test-mode measurement |
| link/ | the link bench: coil pair, BPSK source and recovered-bit check |
| layout/ | the gdstk script that draws usb_path from the kit's PCells, the PCell writer, the picture script, and the finger merge of its extraction |
| studies/ | signoff configurations of the runs kept outside CI |
| scripts/ | gm/ID and delay tables (`make tables`), the logic netlist writer, the reversal plot and the datasheet's plots |
| doc/ | the datasheet and its plots, design review, design failures, the corner and crossing record, and the layout picture (made by `make layout-png`) |
| tests/ | pytest tests, the directed RTL test, the logic bench and reset test (tests/rtl/), the planted faults (tests/faults/), and the inputs the tests write in tests/cases/ |
| signoff/ | the sign-off configurations of the macro (demod.toml) and of the drawn core (usb_path.toml), their locked limits and the pending list |
