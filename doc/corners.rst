Corners, crossings, noise and mismatch
======================================

The timing window of the demodulator has two sides: the true XOR pulse that a phase
reversal leaves must stay above the deglitch threshold, and every other XOR pulse (the
second pulse that follows each reversal and the steady glitches between reversals) must
stay below it. This page records the runs that close that window over the corners of
``signoff/demod.limits.toml``, the crossings of the specification's ranges, 3 mV rms of
input noise and the comparator pair's offset. Each figure names the command and corner that
gave it. The figures marked *extracted* were run with the drawn usb_path (its extraction,
``make layout``) in place of its three blocks; the others were run on the schematic.

Crossings of the ranges
-----------------------

``make crossings`` runs each block's shortest bench and the link at four crossings
(``studies/crossings.toml``): ss_cold_high (ss MOS, -20 C, 1.32 V), ff_hot_low (ff MOS, 85 C,
1.08 V), ss_passives_bcs (ss MOS with res and cap bcs, -20 C, 1.08 V) and ff_passives_wcs (ff
MOS with res and cap wcs, 85 C, 1.32 V). IREF stays at its transistor corner (0.9 uA at ss,
1.1 uA at ff), so the bias's VCM (IREF times an rppd) lands at its lowest and highest.

Block benches (``signoff sim studies/crossings.toml filters comparator_speed delay_codes
--corner CROSSING`` and ``edge_threshold --at code=23`` at the ss crossings, ``--at code=8`` at
the ff ones, the codes that the trim search picks at those processes), schematic:

.. list-table::
   :header-rows: 1

   * - figure
     - ss_cold_high
     - ff_hot_low
     - ss_passives_bcs
     - ff_passives_wcs
   * - VCM (mV)
     - 327.7
     - 326.9
     - 249.0
     - 420.6
   * - low-pass and high-pass gain at 2 MHz (dB)
     - -4.02, -3.04
     - -2.42, -4.74
     - -2.34, -4.83
     - -4.13, -2.99
   * - phase split of the two filters (degrees)
     - 90.00
     - 90.00
     - 90.00
     - 90.00
   * - comparator ramp answer, rise and fall (ns)
     - 8.13, 8.22
     - 8.96, 9.23
     - 8.83, 9.02
     - 8.53, 8.75
   * - comparator step answer, rise and fall (ns)
     - 6.29, 6.34
     - 6.33, 6.45
     - 6.76, 6.86
     - 6.26, 6.32
   * - comparator hysteresis (mV)
     - 4.71
     - 4.22
     - 4.12
     - 5.13
   * - comparator current, low and high output (uA)
     - 7.07, 6.51
     - 9.20, 8.55
     - 6.57, 6.05
     - 9.64, 8.96
   * - delay at code 0 and 31, rise (ns)
     - 220.7, 111.4
     - 149.7, 81.1
     - 217.4, 108.1
     - 154.5, 86.7
   * - deglitch threshold at the picked code (ns)
     - 43.2
     - 48.7
     - 46.7
     - 45.7
   * - narrowest EDGE (ns)
     - 16.0
     - 18.7
     - 17.3
     - 17.6

Every block works at every crossing. The delay codes keep 125 ns within the trim range at
each (code 31 at or below 111.4 ns, code 0 at or above 149.7 ns). The comparator's hysteresis
spans 4.12 mV (ss_passives_bcs, VCM 249 mV) to 5.13 mV (ff_passives_wcs, VCM 421 mV), so the
4 to 5 mV design target is missed by 0.13 mV at the second; no row depends on it.

The link at the crossings (``signoff sim studies/crossings.toml link --corner CROSSING``, the
link of ``make crossings``: trim search at 1.2 V and 27 C of the crossing's process, then 8
preamble ones and 32 PRBS-7 data bits, extracted usb_path, no noise):

.. list-table::
   :header-rows: 1

   * - figure
     - ss_cold_high
     - ff_hot_low
     - ss_passives_bcs
     - ff_passives_wcs
   * - trim code
     - 23
     - 8
     - 23
     - 8
   * - bit errors (bits compared)
     - 0 (32)
     - 0 (32)
     - 0 (32)
     - 0 (32)
   * - shortest true pulse
     - 78.66
     - 75.94
     - 81.41
     - 73.34
   * - threshold seen in the run
     - 42.55
     - 48.63
     - 45.83
     - 45.76
   * - true side margin
     - 36.11
     - 27.31
     - 35.58
     - 27.58
   * - widest steady glitch
     - 10.32
     - 5.25
     - 15.80
     - 4.38
   * - glitch side margin
     - 32.23
     - 43.38
     - 30.02
     - 41.38
   * - widest second pulse (merged by the logic)
     - 53.54
     - 50.23
     - 59.12
     - 48.85
   * - narrowest EDGE
     - 23.13
     - 19.56
     - 25.52
     - 17.33

Times in ns. No bit is lost at any crossing, and each side of the window keeps 27 ns or more.
signoff prints the rows data_typical_bits and data_every_corner_bits as missed in these runs
only because the study sends 32 data bits where those rows ask for 64. The nodes around
three preamble reversals of the ss_passives_bcs run were plotted (``scripts/plot_reversal.py``
on its ``link_waves.npz``) and read: a true XOR pulse and a second pulse after each reversal,
an EDGE on each, and DATA high at each BCLK rise.

Noise and offset at the corners
-------------------------------

``link_noise`` (3 mV rms of white noise to 10 MHz in series with the coil, seed 20261) at
every corner, and ``link_offset_plus`` and ``link_offset_minus`` (the same with the LSB
comparator's input offset moved by +10.1 and -10.1 mV, 3 sigma of the pair's measured
offset difference) at ss_cold, all with the extracted usb_path, from ``signoff sim
signoff/demod.toml BENCH --corner CORNER``. The margins in sd are the distance from the
threshold measured in the same run, in units of the pulse population's own sd. The noisy
link has since become the configuration's ``link`` bench (``link_noise`` is gone). The rows
below are those of the earlier design and were not rerun. With noise the present design
printed other figures in ``.ci/run`` on a fresh clone of 70e0d23 (at ss_cold a shortest true
pulse of 67.61 ns against 70.53 ns here, and a narrowest EDGE of 17.10 ns against 17.03 ns),
and those are in the README's window table.

.. list-table::
   :header-rows: 1

   * - run
     - bit errors (bits compared)
     - shortest true pulse
     - true pulse mean, sd
     - threshold seen in the run
     - true side margin (ns; sd)
     - widest steady glitch
     - steady glitch mean, sd (count)
     - glitch side margin (ns; sd)
     - widest second pulse (merged by the logic)
     - second pulse mean, sd
     - narrowest EDGE
   * - tt
     - 0 (64)
     - 76.69
     - 77.72, 1.00
     - 46.80
     - 29.90; 31.02
     - 8.02
     - 6.08, 1.73 (273)
     - 38.77; 23.57
     - 52.18
     - 50.99, 1.16
     - 20.85
   * - ss_cold
     - 0 (64)
     - 77.96
     - 80.60, 2.46
     - 45.90
     - 32.06; 14.10
     - 11.26
     - 7.71, 3.02 (256)
     - 34.63; 12.63
     - 54.12
     - 51.25, 2.79
     - 20.27
   * - ff_hot
     - 0 (64)
     - 77.61
     - 79.42, 1.89
     - 45.64
     - 31.97; 17.85
     - 9.48
     - 7.84, 1.50 (273)
     - 36.16; 25.17
     - 54.53
     - 52.90, 1.70
     - 23.26
   * - tt, noise
     - 0 (64)
     - 67.20
     - 77.25, 3.71
     - 46.85
     - 20.36; 8.21
     - 20.82
     - 6.85, 4.90 (266)
     - 26.03; 8.15
     - 62.71
     - 51.50, 6.07
     - 18.69
   * - ss_cold, noise
     - 0 (64)
     - 70.53
     - 80.29, 4.46
     - 45.98
     - 24.55; 7.69
     - 23.83
     - 7.95, 5.33 (264)
     - 22.15; 7.13
     - 61.76
     - 51.78, 5.92
     - 17.03
   * - ff_hot, noise
     - 0 (64)
     - 67.53
     - 78.95, 4.00
     - 45.67
     - 21.85; 8.31
     - 24.14
     - 8.15, 5.41 (273)
     - 21.53; 6.93
     - 67.95
     - 53.42, 7.30
     - 17.36
   * - ss_cold, noise, +10.1 mV
     - 6 (64)
     - 15.76
     - 96.74, 24.04
     - 44.99
     - -29.24; 2.15
     - 168.36
     - 30.55, 14.65 (264)
     - -123.37; 0.99
     - 48.80
     - 29.52, 9.93
     - 17.15
   * - ss_cold, noise, -10.1 mV
     - 0 (64)
     - 20.40
     - 95.95, 18.95
     - 44.96
     - -24.57; 2.69
     - 157.18
     - 23.95, 11.68 (267)
     - -112.21; 1.80
     - 57.56
     - 30.04, 10.57
     - 22.15

Times in ns. With noise both sides keep 6.9 sd or more at every corner, against the 4.5 sd
design target; the second pulse that follows each reversal crosses the threshold in every
run and its EDGE is merged by the logic (``make check-rtl``, the merge cases). With the
offset difference at +10.1 mV the link loses 6 of 64 bits (pending as offset_link_plus,
``doc/failures.rst``); the window figures of the two offset runs are not margins, because
the bench's sorting of pulses by their place after each reversal does not hold when the
carrier comparator's edges move that far.

The sign-off's offset rows have since sent the first 32 PRBS data bits of each sign, and the
bits 33 to 64 run outside CI (``make link-offset-late``); their figures are in the README and
in ``doc/failures.rst`` (Sign-off run over its time budget). The table above keeps the
64-bit records.

Noise with the carrier off its nominal
--------------------------------------

``make study-carrier-noise`` runs ``link_noise_carrier_low`` and ``link_noise_carrier_high``
(``studies/carrier.toml``: the link with 3 mV rms of noise, seed 20261, and the carrier at -5%
and +5%, two carrier cycles a bit) at ss_cold and ff_hot, with the extracted usb_path (``signoff
sim studies/carrier.toml link_noise_carrier_low link_noise_carrier_high --corner
ss_cold,ff_hot``). Columns as in the table above:

.. list-table::
   :header-rows: 1

   * - run
     - bit errors (bits compared)
     - shortest true pulse
     - true pulse mean, sd
     - threshold seen in the run
     - true side margin (ns; sd)
     - widest steady glitch
     - steady glitch mean, sd (count)
     - glitch side margin (ns; sd)
     - widest second pulse (merged by the logic)
     - second pulse mean, sd
     - narrowest EDGE
   * - ss_cold, carrier -5%
     - 0 (64)
     - 63.48
     - 76.84, 5.37
     - 46.02
     - 17.46; 5.74
     - 20.56
     - 6.08, 4.04 (261)
     - 25.46; 9.89
     - 64.40
     - 50.14, 7.52
     - 17.46
   * - ss_cold, carrier +5%
     - 0 (64)
     - 75.10
     - 84.11, 4.32
     - 45.57
     - 29.53; 8.92
     - 27.41
     - 13.21, 6.17 (268)
     - 18.16; 5.25
     - 67.27
     - 53.25, 8.64
     - 18.60
   * - ff_hot, carrier -5%
     - 0 (64)
     - 62.72
     - 76.71, 4.42
     - 45.72
     - 17.00; 7.01
     - 21.56
     - 6.38, 4.45 (271)
     - 24.16; 8.85
     - 64.87
     - 51.40, 6.14
     - 17.21
   * - ff_hot, carrier +5%
     - 0 (64)
     - 72.73
     - 82.01, 3.53
     - 45.39
     - 27.34; 10.38
     - 29.71
     - 13.32, 6.00 (238)
     - 15.68; 5.35
     - 64.63
     - 34.09, 22.66
     - 19.86

Times in ns. No bit is lost, and each side keeps 5.25 sd or more (the glitch side at +5% and
the true side at -5% are the narrow ones), against the 4.5 sd design target. At +5% the
steady glitch that follows the second pulse lands 437 to 448 ns after the reversal, inside the
450 ns that the bench gives a reversal's own pulses, so it is counted as a second pulse and
the second pulse's mean and sd mix the two (read off the XOR after the first 14
reversals in the ff_hot run's ``link_waves.npz``: true pulse, second pulse of 48 to 65 ns at 187 to 198 ns, then a glitch of
3 to 20 ns); its widest second pulse is the real one. The nodes around three preamble
reversals of the ss_cold run at -5% and of the ff_hot run at +5% were plotted
(``scripts/plot_reversal.py`` on the run's ``link_waves.npz``) and read: one true XOR pulse
and one second pulse after each reversal, an EDGE on each, the second merged, and DATA high
at each BCLK rise.

Mismatch
--------

``make link-mismatch`` runs ``link_mismatch`` (``studies/link.toml``) over 30 fixed-seed
mismatch samples at tt (the kit's mismatch libraries, ngspice seed = sample number), each
with its own trim search at 1.2 V and 27 C, then 8 preamble ones and 32 PRBS-7 data bits, no
noise, extracted usb_path (``signoff sim -j 6 studies/link.toml link_mismatch --corner tt
--samples 30``). Times in ns:

========  ======  ========  ==============  ==========  ============  ==============  ==============  ==============  ===============
sample    code    errors    shortest true   threshold   true margin   widest glitch   glitch margin   widest second   narrowest EDGE
========  ======  ========  ==============  ==========  ============  ==============  ==============  ==============  ===============
1         17      0         74.09           49.51       24.57         24.02           25.49           68.84           37.59
2         16      0         73.71           46.17       27.53         16.77           29.41           60.04           32.39
3         14      0         76.01           47.63       28.38         10.41           37.22           55.33           25.73
4         15      0         75.62           46.17       29.45         8.95            37.22           54.59           18.03
5         16      0         76.09           46.46       29.63         15.76           30.70           58.78           30.86
6         13      0         76.23           46.48       29.75         9.30            37.18           53.96           18.00
7         16      0         76.98           44.64       32.34         11.84           32.80           55.95           19.80
8         19      0         68.36           46.06       22.30         11.10           34.97           56.40           17.19
9         15      0         74.96           46.70       28.27         15.93           30.76           57.96           22.04
10        17      0         72.23           47.32       24.90         15.81           31.51           59.89           30.61
11        12      0         77.55           47.94       29.61         8.76            39.18           52.95           19.64
12        12      0         79.03           47.75       31.28         15.82           31.93           59.21           19.51
13        15      0         77.76           47.87       29.89         7.56            40.31           51.77           17.81
14        15      0         79.32           49.09       30.23         15.79           33.30           59.43           21.76
15        18      0         66.18           48.04       18.15         17.33           30.70           61.57           32.11
16        16      0         72.56           47.75       24.80         23.14           24.61           69.30           39.68
17        17      0         72.97           44.82       28.15         7.02            37.80           51.37           20.02
18        17      0         74.15           46.87       27.28         22.25           24.62           66.32           37.47
19        17      0         69.97           45.32       24.65         10.97           34.34           56.67           29.25
20        16      0         71.28           48.08       23.20         15.25           32.82           60.35           30.22
21        14      0         76.51           44.98       31.52         8.73            36.25           53.49           23.74
22        17      0         80.36           47.96       32.40         17.62           30.34           61.38           17.95
23        16      0         78.37           44.40       33.97         14.25           30.15           58.62           29.63
24        14      0         69.99           50.88       19.11         19.91           30.97           63.78           30.86
25        14      0         74.27           49.06       25.21         3.62            45.44           49.18           18.80
26        15      0         70.79           47.09       23.71         7.59            39.50           53.57           25.74
27        15      0         75.13           44.52       30.61         7.56            36.96           50.65           22.75
28        14      0         77.46           47.78       29.68         9.85            37.94           53.94           24.18
29        17      0         74.48           45.99       28.49         19.88           26.12           65.64           37.80
30        15      0         72.03           48.40       23.63         6.26            42.14           50.04           18.95
========  ======  ========  ==============  ==========  ============  ==============  ==============  ==============  ===============

29 of the 30 samples recovered all 32 bits on that design. Over those 29 the true side keeps 18.15 ns or
more (sample 15: shortest true pulse 66.18 ns, code 18) and the glitch side 24.61 ns or more
(sample 16: widest steady glitch 23.14 ns); thresholds span 44.40 to 49.51 ns, the narrowest
EDGE is 17.19 ns, and the trim search picked codes 12 to 19. Mismatch moves the two
comparators' edges apart, so the steady glitches widen (widest 3.6 to 24.0 ns against 8.0 ns
at tt without mismatch) and the true pulses spread (sd up to 9.0 ns within one sample).

Rows 1 to 23 and 25 to 30 ran on the design recorded at fa85836, with ngspice's default
abstol and gmin. There sample 24's transient stopped at 20.71 us with "timestep too small"
(trim code 16 picked before it). Its link deck rerun by ngspice alone stopped at the same
time, with the LSB comparator's hysteresis stage switching (node HB falling, STAGE2 starting
to rise) as a delay stage of usb_path moved; the same sample rerun with the supply deck's
tolerances added to its header (``abstol=1e-13 gmin=1e-15``; ``python3 -m link --code 16
--data-bits=32`` on the sample's own header and netlist) recovered all 32 bits: shortest true
pulse 75.74 ns, threshold 46.31 ns, widest steady glitch 13.91 ns, widest second pulse
58.98 ns, narrowest EDGE 30.84 ns.

Row 24 is sample 24 run alone on the design of 70e0d23 with the configuration's present
options (``make link-mismatch-sample SAMPLE=24`` at eb9544f, which runs ``signoff sim
studies/link.toml link_mismatch_sample -D mismatch_sample=24 --corner tt``). It ran through,
its trim search picked code 14, and it lost none of its 32 bits. It comes from a later design
than the other rows (without mismatch that design picks code 15 at tt, where the rows' design
picked 16), so it is not one of a set with them. signoff numbers the samples of a run from 1
and gives sample N the ngspice seed N, and ``--samples`` takes 2 or more, so the sample is
drawn by the link itself (``--mismatch-sample``): it loads the kit's mismatch sections and
sets the seed in the run's header. That header is the one signoff writes for sample 24, line
for line (checked against the ``offset`` bench's sample 24 in ``.ci/run`` on a fresh clone of
70e0d23).

Earlier, on the schematic with the first comparator and deglitcher, six samples at tt lost
no bit.
