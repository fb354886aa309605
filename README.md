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
comparator outputs stays low. A phase reversal leaves a pulse of about 64 ns at the XOR,
while comparator and delay errors leave glitches of a few ns (`link` at tt). A
current-starved one-shot with a threshold of 47 to 48 ns (`edge_threshold`), biased from
the delay line's trimmed current, passes only the true pulses as EDGE. The logic, clocked by the
low-pass comparator (CARRIER), turns EDGE into the bit clock BCLK and the bit DATA that is
valid at its rising edge.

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

Every figure comes from the schematic with estimated wire loads (usb_path is not drawn
yet), from the bench named in the last column in a whole run of `make test`
(`signoff run -j 8 signoff/demod.toml`, 16 minutes for the benches on 8 cores).

| row of the specification | limit | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|---|
| bit errors, 64 PRBS bits at 50 mV (data_typical, data_every_corner) | 0 | 0 (64 compared) | 0 (64 compared) | 0 (64 compared) | `link` |
| trim code picked at 1.2 V, 27 C | 3 to 28 | 16 | 23 | 8 | `link`, `trim` |
| delay after trim at 1.2 V, 27 C (trim_accuracy) | 121.25 to 128.75 ns | 125.2 ns | 126.7 ns | 127.7 ns | `trim` |
| trimmed delay over 1.08 to 1.32 V and -20 to 85 C (trimmed_delay_pvt) | 106.25 to 143.75 ns | 118.8 to 127.0 ns | 117.9 to 129.5 ns | 119.9 to 128.8 ns | `delay_pvt` |
| delay at code 31 (trim_range_short) | 125 ns or less | 97.3 ns | 112.7 ns | 86.9 ns | `trim_range` |
| delay at code 0 (trim_range_long) | 125 ns or more | 184.5 ns | 216.6 ns | 147.1 ns | `trim_range` |
| comparator offset sigma, 30 samples (comparator_offset) | 4 mV or less | 2.43 mV | | | `offset --samples 30` |
| supply current, VDD plus IREF, logic on transistors (supply_current) | 40 uA or less (stretch 25) | 19.8 uA | | | `supply` |
| model rows, agreement, logic bench, reset test, flow | | not built | | | pending |

The link bench also prints both sides of the timing window and the narrowest EDGE (ns):

| figure | design target | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| shortest true XOR pulse | above the 47 to 48 ns threshold | 63.9 | 61.8 | 67.4 |
| widest glitch after power-up | below the threshold | 1.8 | 8.2 | 6.5 |
| narrowest EDGE | 10 or more | 15.9 | 18.1 | 10.6 |

Supply current is met at typical only, where the specification sets it. The offset row is
met against its 4 mV limit but misses the 2 mV design target. Comparator speed misses its
10 ns design target (18 to 23 ns from the hysteresis trip on a 0.44 mV/ns ramp), which
shortens the true pulse; see `doc/failures.rst`.

The remaining rows of the specification (the real-number model, its agreement with the
transistors, the logic bench, reset test and flow, the drawn and extracted usb_path and
the planted faults) are not built yet and stand in `signoff/pending` with their reasons.
Design failures met so far, with cause and fix, are in `doc/failures.rst`, and the review
of the architecture is in `doc/design_review.rst`.

## Use

The main job trims the delay at 1.2 V and 27 C and then sends 8 preamble ones and 64
PRBS-7 bits through the coil pair at 50 mV peak, at typical, printing the sent and the
recovered bits (about 15 minutes on one core):

    make link

The tests (build from source, the RTL test, the Python tests, the tables and the whole
sign-off of every configuration in `signoff/`, then the open items):

    make test

`.ci/run` installs what the tests need and runs `make test`. Runs kept outside CI are
make targets: `make study-offset` runs the link at typical with the comparator pair's
offsets fixed at +-4 and +-5.2 mV, `make study-carrier` runs it at every corner with the
carrier at -5% and +5%, and `make logic-sweep` maps the logic against carrier
phase and EDGE delay. The block design benches (`comparator_speed`, `delay_codes`,
`edge_threshold`) run with `signoff sim studies/design.toml BENCH --corner CORNER`.

## Tools

The project needs the sign-off command `signoff`, installed on the machine. Only its last
line `SIGNOFF PASS` is a sign-off. Until every row is built and met it ends with
`SIGNOFF OPEN`, which lists what stands in `signoff/pending`.

It also uses ngspice 45 with its shared library (the trim procedure drives one ngspice
session through it), Verilator through ngspice's vlnggen, Yosys with read_slang, Icarus
Verilog, Python 3.11 with NumPy and pytest, and the IHP SG13G2 kit under `$PDK_ROOT`.

## Layout of the sources

| folder | contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block; demod.spice is the top, usb_path.spice the upper-sideband core |
| rtl/ | the recovery logic in SystemVerilog and its co-simulation wrapper |
| benches/ | ngspice decks run by signoff |
| trim/ | the production trim procedure and its test-mode measurement |
| link/ | the link bench: coil pair, BPSK source and recovered-bit check |
| scripts/ | gm/ID and delay tables (`make tables`) and the logic netlist writer |
| tests/ | pytest tests, the directed RTL test, and the inputs the tests write in tests/cases/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
