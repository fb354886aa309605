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

Mismatch with noise at ss_cold
------------------------------

``make link-mismatch-noise`` runs ``link_mismatch_noise`` (``studies/link.toml``) over the
same 30 fixed-seed samples at ss_cold with 3 mV rms of white noise to 10 MHz at the pins. Every
sample takes the sign-off link's noise seed (20261), so the samples differ by their mismatch
alone. Each runs its own trim search at 1.2 V and 27 C, then 8 preamble ones and 32 PRBS-7 data
bits on the extracted usb_path, and keeps its waveforms. The run below is ``make
link-mismatch-noise MISMATCH_JOBS=5`` at 25c9f93, the design of 70e0d23 (``signoff sim -j 5
studies/link.toml link_mismatch_noise --corner ss_cold --samples 30``), which took 84 minutes
on 5 workers, 8 to 20 minutes a sample on a shared machine. The table is as
``scripts/mismatch_table.py`` wrote it from that run's folder, and the script's lines for the
two samples that stopped are told in the paragraph below it. Times are in ns. The true margin is the shortest true
pulse less the threshold, the glitch margin the threshold less the widest steady glitch, and
the margins in sd are the distances of the true pulse mean and the steady glitch mean from the
threshold over each population's own sd, as the link bench prints them. Errors are of 32 data
bits.

.. generated by scripts/mismatch_table.py from build/link_mismatch_noise

======  ====  =======  =============  =========  ===========  ==============  =============  =============  ================  =============  ==============
sample  code  errors   shortest true  threshold  true margin  true margin sd  widest glitch  glitch margin  glitch margin sd  widest second  narrowest EDGE
======  ====  =======  =============  =========  ===========  ==============  =============  =============  ================  =============  ==============
1       25    0        68.86          44.51      24.35        8.10            19.48          25.03          8.18              64.72          16.24
2       21    0        59.22          44.57      14.65        4.54            24.40          20.17          6.51              68.82          18.17
3       22    0        66.01          44.99      21.03        6.95            18.09          26.90          10.30             62.55          18.14
4       22    0        67.80          44.94      22.87        7.52            23.14          21.79          6.87              66.68          16.80
5       19    0        66.27          48.36      17.91        6.67            17.94          30.41          10.02             61.55          18.37
6       20    0        43.64          42.61      1.03         2.05            27.61          14.99          4.87              77.45          17.83
7       21    0        62.54          49.54      12.99        3.71            21.95          27.59          7.78              61.43          18.14
8       24    0        67.28          46.13      21.15        5.15            19.71          26.42          8.86              58.13          18.34
9       23    0        63.48          43.53      19.95        6.87            24.17          19.36          6.50              59.26          16.70
10      19    0        72.87          43.35      29.52        9.75            23.84          19.50          6.01              69.84          20.35
11      18    0        62.73          44.91      17.82        6.40            18.31          26.60          10.21             62.73          17.48
12      19    0        69.81          48.21      21.59        5.94            19.74          28.47          8.95              60.57          16.90
13      21    0        66.87          48.17      18.70        5.09            22.26          25.91          8.50              64.38          17.30
14      19    stopped  -              -          -            -               -              -              -                 -              -
15      22    0        67.23          48.24      19.00        5.67            39.85          8.38           2.70              82.44          20.64
16      24    0        70.62          48.97      21.66        6.85            20.13          28.84          8.44              63.52          19.81
17      22    0        72.90          48.40      24.50        8.49            30.27          18.13          4.96              72.51          19.00
18      25    0        61.10          46.69      14.42        3.99            24.82          21.87          6.84              72.32          20.09
19      22    0        55.64          47.21      8.43         2.63            29.35          17.86          5.42              69.11          22.40
20      25    0        67.43          45.36      22.07        4.48            27.95          17.41          4.99              67.49          16.13
21      21    0        61.77          46.40      15.37        3.77            25.16          21.24          6.21              64.40          19.08
22      23    0        67.85          48.29      19.56        7.04            21.10          27.19          8.84              65.64          18.86
23      23    0        65.98          49.48      16.50        6.19            15.94          33.54          11.80             58.88          18.19
24      22    stopped  -              -          -            -               -              -              -                 -              -
25      18    0        62.66          47.03      15.63        5.97            19.47          27.57          8.58              63.64          18.21
26      24    0        72.14          47.49      24.65        6.92            25.45          22.04          6.62              68.02          17.60
27      24    0        59.80          47.46      12.34        2.80            27.93          19.53          5.91              66.75          21.99
28      23    0        68.13          46.68      21.45        7.42            19.15          27.52          8.96              63.65          19.07
29      24    0        70.10          46.67      23.43        7.96            25.80          20.87          6.10              63.67          17.32
30      22    0        70.38          46.75      23.63        6.90            33.70          13.06          3.87              76.84          16.56
======  ====  =======  =============  =========  ===========  ==============  =============  =============  ================  =============  ==============

28 of the 30 samples ran through and recovered all 32 bits, with trim codes 18 to 25. Two
stopped with "timestep too small" after their trim search: sample 14 at 36.21 us (code 19) and
sample 24 at 7.98 us (code 22). The last line that ngspice logged before the stop of sample 14
was the kit's vmax warning on the LSB comparator's resistor ``xdut.xcmp.xrb``. Sample 24 is the
sample that stopped at tt on the earlier design, and that ran through at tt on this one (row 24
of the table above). Both are listed misses (``doc/failures.rst``).

Over the 28 the true side keeps 1.03 ns or more (sample 6) and the glitch side 8.38 ns or more
(sample 15). Against the 4.5 sd design target, seven samples fall short on the true side (6, 7,
18, 19, 20, 21 and 27, down to 2.05 sd) and two on the glitch side (15 at 2.70 sd and 30 at
3.87 sd). The thresholds span 42.61 to 49.54 ns and the narrowest EDGE is 16.13 ns. Every second
pulse crosses the threshold (58.13 to 82.44 ns) and is merged by the logic. For comparison, the
sign-off's ``link`` at ss_cold without mismatch keeps 8.25 sd on the true side and 8.80 sd on
the glitch side with the same noise (``.ci/run`` on a fresh clone of 70e0d23).

Sample 6, the worst, was read off its ``link_waves.npz`` (bits 5 to 7 plotted with
``scripts/plot_reversal.py``, and the XOR pulses and EDGEs of each reversal listed). Its
mismatch splits the reversals by sign. Into plus the true pulse is 88 to 97 ns. Into minus it
starts 80 to 100 ns after the reversal and is 44 to 71 ns wide, because the low-pass output's
lobe after those reversals only just crosses the LSB comparator's trip point. After the
reversal at 6.0 us the lobe reaches -12.0 mV and CARRIER is low for only 82 ns (6.100 to
6.182 us), so the XOR gives a 43.64 ns pulse from 6.100 us and a 77.5 ns pulse from 6.183 us.
The first raised an EDGE of 17.8 ns, 42.9 ns after its start, and the second raised another
that the logic merged. After the reversal at 5.0 us (into plus) the lobe reaches +14.3 mV and
CARRIER holds its level for 178 ns. The 1.03 ns figure is therefore a real true pulse within
1 ns of the threshold, and that bit was also carried by the second pulse.
