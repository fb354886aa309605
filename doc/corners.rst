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
