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

A first-order low-pass and a first-order high-pass, built from the same rppd and cap_cmim
units with their corner at the carrier, put the two paths 90 degrees apart. The high-pass
path is delayed by a quarter period (125 ns) so that in steady state the XOR of the two
comparator outputs stays low. A phase reversal leaves a pulse of 77 to 81 ns (mean) at the
XOR, while comparator and delay errors leave glitches of 6 to 8 ns (mean, `link` at the three
corners). A current-starved one-shot with a threshold of 43 to 49 ns over the corners and
supplies (`edge_threshold`), biased from the delay line's trimmed current, passes only the
true pulses as EDGE, and a latch holds EDGE for at least 16 ns. The second XOR pulse that
follows each reversal (51 to 53 ns mean) also crosses the threshold, and the logic merges
its EDGE with the first. The logic, clocked by the low-pass comparator (CARRIER), turns EDGE
into the bit clock BCLK and the bit DATA that is valid at its rising edge.

## Pins

| pin | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, -20 to 85 C |
| INP, INN | analog in | receive coil, 50 mV peak differential; biased to VCM (about 0.33 V) inside |
| IREF | analog in | 1.0 uA reference sunk into a diode NMOS (0.9 to 1.1 uA over the corners) |
| TRIM[4:0] | in | delay trim; 0 is the longest delay, 31 the shortest, 16 the middle |
| TEST, TIN | in | TEST = 1 routes the square wave on TIN through the delay line to TOUT |
| TOUT | out | delay line output in test mode, held low otherwise |
| RST_N | in | asynchronous logic reset |
| BCLK, DATA | out | bit clock, and the bit that is valid at its rising edge |

## Results

The drawn core usb_path (the high-pass filter, the USB comparator, the test mux and the
delay line) is signed off alone in `signoff/usb_path.toml` and simulated as its extraction
in every run of `signoff/demod.toml`. The low-pass path, the LSB comparator, the
deglitcher, the bias and the logic are not drawn yet and are simulated from their
schematics with the estimated wire loads of `circuits/demod.spice`. The column *from* says
*extracted* where the bench simulates the extracted usb_path and *schematic* where it holds
no part of it. Each figure was printed by `signoff sim signoff/demod.toml BENCH --corner
CORNER` on the configuration that `make test` signs off (the trim row in a whole run of
`make test` on it, stopped before its end).

| row of the specification | limit | tt | ss_cold | ff_hot | from | run |
|---|---|---|---|---|---|---|
| bit errors, 64 PRBS bits at 50 mV (data_typical, data_every_corner) | 0 | 0 (64 compared) | 0 (64 compared) | 0 (64 compared) | extracted | `link` |
| trim code picked at 1.2 V, 27 C | 3 to 28 | 16 | 23 | 8 | extracted | `trim`, `link` |
| delay after trim at 1.2 V, 27 C (trim_accuracy) | 121.25 to 128.75 ns | 123.3 ns | 127.0 ns | 123.6 ns | extracted | `trim` |
| trimmed delay over 1.08 to 1.32 V and -20 to 85 C (trimmed_delay_pvt) | 106.25 to 143.75 ns | 118.2 to 124.6 ns | 118.3 to 129.9 ns | 119.3 to 125.4 ns | extracted | `delay_pvt` |
| delay at code 31 (trim_range_short) | 125 ns or less | 97.3 ns | 112.8 ns | 87.1 ns | schematic | `trim_range` |
| delay at code 0 (trim_range_long) | 125 ns or more | 184.6 ns | 216.9 ns | 147.0 ns | schematic | `trim_range` |
| comparator offset sigma, 30 samples (comparator_offset) | 4 mV or less | 2.39 mV | | | schematic | `offset --samples 30` (the comparator's netlist and bench are unchanged since that run) |
| supply current, VDD plus IREF, logic on transistors (supply_current) | 40 uA or less (stretch 25) | 21.9 uA | | | extracted | `signoff sim signoff/demod.toml supply --corner tt` |
| delay of the drawn core alone after trim (usb_path_trim_accuracy) | 121.25 to 128.75 ns | 122.95 ns | 122.97 ns | 123.61 ns | extracted | `signoff sim signoff/usb_path.toml trim` |
| model rows, agreement, logic bench, reset test, flow | | not built | | | | pending |

The drawn core (`signoff run signoff/usb_path.toml`, `doc/usb_path_layout.png`): 6877 um2,
552 fF of extracted wiring, no DRC error in the kit's deck, and an LVS match of 125 devices
and 17 ports. The trim rows of the macro read the whole macro in test mode; the core's own
row drives the core alone with bench mirrors in place of the bias cell.

The link bench also prints both sides of the timing window (ns; design targets: the true
pulse above the threshold and every other pulse below it, 4.5 sd on each side with noise,
EDGE at least 10 ns). *noise* is 3 mV rms of white noise to 10 MHz at the pins from a fixed
seed (`link_noise`); the offset runs add the comparator pair's offset difference at plus
and minus 3 sigma (10.1 mV) with the noise, at ss_cold:

| run | bit errors (bits compared) | shortest true pulse | true pulse mean, sd | threshold seen in the run | true side margin (ns; sd) | widest steady glitch | steady glitch mean, sd (count) | glitch side margin (ns; sd) | widest second pulse (merged by the logic) | second pulse mean, sd | narrowest EDGE |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 (64) | 76.69 | 77.72, 1.00 | 46.80 | 29.90; 31.02 | 8.02 | 6.08, 1.73 (273) | 38.77; 23.57 | 52.18 | 50.99, 1.16 | 20.85 |
| ss_cold | 0 (64) | 77.96 | 80.60, 2.46 | 45.90 | 32.06; 14.10 | 11.26 | 7.71, 3.02 (256) | 34.63; 12.63 | 54.12 | 51.25, 2.79 | 20.27 |
| ff_hot | 0 (64) | 77.61 | 79.42, 1.89 | 45.64 | 31.97; 17.85 | 9.48 | 7.84, 1.50 (273) | 36.16; 25.17 | 54.53 | 52.90, 1.70 | 23.26 |
| tt, noise | 0 (64) | 67.20 | 77.25, 3.71 | 46.85 | 20.36; 8.21 | 20.82 | 6.85, 4.90 (266) | 26.03; 8.15 | 62.71 | 51.50, 6.07 | 18.69 |
| ss_cold, noise | 0 (64) | 70.53 | 80.29, 4.46 | 45.98 | 24.55; 7.69 | 23.83 | 7.95, 5.33 (264) | 22.15; 7.13 | 61.76 | 51.78, 5.92 | 17.03 |
| ff_hot, noise | 0 (64) | 67.53 | 78.95, 4.00 | 45.67 | 21.85; 8.31 | 24.14 | 8.15, 5.41 (273) | 21.53; 6.93 | 67.95 | 53.42, 7.30 | 17.36 |
| ss_cold, noise, +10.1 mV | 6 (64) | 15.76 | 96.74, 24.04 | 44.99 | -29.24; 2.15 | 168.36 | 30.55, 14.65 (264) | -123.37; 0.99 | 48.80 | 29.52, 9.93 | 17.15 |
| ss_cold, noise, -10.1 mV | 0 (64) | 20.40 | 95.95, 18.95 | 44.96 | -24.57; 2.69 | 157.18 | 23.95, 11.68 (267) | -112.21; 1.80 | 57.56 | 30.04, 10.57 | 22.15 |

Each line is one run of `link`, `link_noise`, `link_offset_plus` or `link_offset_minus` at
that corner, all with the extracted core. With noise the true side keeps 7.7 to 8.3 sd and
the glitch side 6.9 to 8.2 sd at the three corners, against the 4.5 sd design target. With
the pair's offset difference at +10.1 mV and noise at ss_cold the link loses 6 of 64 bits,
so the row offset_link_plus fails and is pending; at -10.1 mV it loses none. In both offset
runs the window figures are not to be read as margins: the bench sorts pulses by their
place after each reversal, and the offset moves the carrier comparator's edges so far that
its sorting no longer holds (a 168 ns "glitch"); the waveforms of these runs were not
plotted.

The supply deck sets its own solver tolerances (abstol 1e-13 A, gmin 1e-15 S), without which
its transient stopped at a CARRIER edge once the core was drawn, and the offset row is met
against its 4 mV limit but misses the 2 mV design target; see `doc/failures.rst`. Corners,
crossings, noise with the carrier at -5% and +5%, and the 30 mismatch samples are recorded
in `doc/corners.rst` (one mismatch sample stalled and is a listed miss).

The remaining rows of the specification (the real-number model, its agreement with the
transistors, the logic bench, reset test and flow, two of the planted faults) are not
built yet and stand in `signoff/pending` with their reasons, with the unmet design targets
and the stalled mismatch sample. Design failures met so far, with cause and
fix, are in `doc/failures.rst`, and the reviews of the architecture and of its changes are
in `doc/design_review.rst`.

## Use

The main job trims the delay at 1.2 V and 27 C and then sends 8 preamble ones and 64
PRBS-7 bits through the coil pair at 50 mV peak, at typical, with the drawn and extracted
usb_path, printing the sent and the recovered bits (53 minutes with ten runs sharing 8 cores):

    make link

The tests (build from source, including the layout and its extraction, the RTL test, the
Python tests, the tables and the whole sign-off of every configuration in `signoff/`, then
the open items):

    make test

`.ci/run` installs what the tests need and runs `make test`. Runs kept outside CI are
make targets, each on the extracted core:

| target | what it runs |
|---|---|
| `make crossings` | each block's shortest bench and the link (32 data bits) at the four crossings of the specification's ranges (`doc/corners.rst`) |
| `make link-mismatch` | the link (32 data bits) over 30 fixed-seed mismatch samples at tt, each with its own trim search |
| `make study-offset` | the link at tt with the comparator pair's offset difference fixed at +8, -8 and +10.3 mV |
| `make study-carrier` | the link with the carrier at -5% and +5% at every corner |
| `make study-carrier-noise` | the same with 3 mV rms of noise, at ss_cold and ff_hot |
| `make study-phase` | the transmitter's reversal 15, 45 and 90 degrees after its zero crossing, at every corner |
| `make plot-reversal` | the link at tt with and without noise, and a plot of the nodes around three preamble reversals (build/plots/) |
| `make logic-sweep` | the logic against carrier phase and EDGE delay |
| `make layout`, `make layout-png` | the drawn core (build/usb_path.gds), its extraction, and `doc/usb_path_layout.png` |

The block design benches (`comparator_speed`, `delay_codes`, `edge_threshold`) run on the
schematic with `signoff sim studies/design.toml BENCH --corner CORNER`.

## Tools

The project needs the sign-off command `signoff`, installed on the machine. Only its last
line `SIGNOFF PASS` is a sign-off. Until every row is built and met it ends with
`SIGNOFF OPEN`, which lists what stands in `signoff/pending`.

It also uses ngspice 45 with its shared library (the trim procedure drives one ngspice
session through it), Verilator through ngspice's vlnggen, Yosys with read_slang, Icarus
Verilog, KLayout (the kit's PCells, run by `layout/pcells.py`, and the layout picture),
Python 3.11 with NumPy, pytest, gdstk (the layout script) and matplotlib (plots), and the
IHP SG13G2 kit under `$PDK_ROOT`. DRC, LVS and extraction are signoff's own (KLayout's kit
deck, Magic and netgen).

## Layout of the sources

| folder | contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block; demod.spice is the top, usb_path.spice the upper-sideband core |
| rtl/ | the recovery logic in SystemVerilog and its co-simulation wrapper |
| benches/ | ngspice decks run by signoff |
| trim/ | the production trim procedure and its test-mode measurement |
| link/ | the link bench: coil pair, BPSK source and recovered-bit check |
| layout/ | the gdstk script that draws usb_path from the kit's PCells, the PCell writer, the picture script, and the finger merge of its extraction |
| studies/ | signoff configurations of the runs kept outside CI |
| scripts/ | gm/ID and delay tables (`make tables`), the logic netlist writer and the reversal plot |
| doc/ | design review, design failures, the corner and crossing record, and the layout picture (made by `make layout-png`) |
| tests/ | pytest tests, the directed RTL test, and the inputs the tests write in tests/cases/ |
| signoff/ | the sign-off configurations of the macro (demod.toml) and of the drawn core (usb_path.toml), their locked limits and the pending list |
