* comparator with hysteresis: preamplifier, latch-type hysteresis stage, push-pull stage, buffer
.subckt comparator INP INN OUT IB VDD VSS

* bias mirrors
xmb IB IB VDD VDD sg13_lv_pmos w=2u l=2u as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6 ; 0.5 uA diode, L=2u for mirror accuracy
xmt TAIL IB VDD VDD sg13_lv_pmos w=10u l=2u ng=5 as=1.88e-12 ad=1.88e-12 ps=13.88e-6 pd=13.88e-6 ; 5 units, 2.5 uA preamplifier tail
xmr BN IB VDD VDD sg13_lv_pmos w=1u l=2u as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6 ; half unit, 0.25 uA into the stage 2 reference
xnd BN BN VSS VSS sg13_lv_nmos w=1u l=2u as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6 ; moderate inversion, so the stage 2 tail needs only 0.1 V
xmrb BB IB VDD VDD sg13_lv_pmos w=1.25u l=2u as=0.425e-12 ad=0.425e-12 ps=3.18e-6 pd=3.18e-6 ; 0.31 uA into the bleed reference
xndb BB BB VSS VSS sg13_lv_nmos w=0.3u l=6u as=0.102e-12 ad=0.102e-12 ps=1.28e-6 pd=1.28e-6 ; long and narrow, so the bleeds match to 2%

* preamplifier input pair
* The wells sit at VDD. The body effect lifts TAIL by about 80 mV, which keeps the pair
* saturated at ff_hot with the input at -32 mV.
xm1 PA INP TAIL VDD sg13_lv_pmos w=8u l=0.5u ng=4 as=1.96e-12 ad=1.2e-12 ps=13.96e-6 pd=9.2e-6 ; gm/ID 24, 4 um2 for 1.4 mV offset
xm2 PB INN TAIL VDD sg13_lv_pmos w=8u l=0.5u ng=4 as=1.96e-12 ad=1.2e-12 ps=13.96e-6 pd=9.2e-6 ; matches xm1

* Miller neutralisation
* Each gate sees the opposite output through a source-drain shorted device, which cancels
* most of the pair's gate-drain charge at a gain of 6. Cin driven differentially over a
* carrier swing is then 38.5 to 39.5 fF over the corners.
xd1 PB INP PB VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408e-12 ad=0.408e-12 ps=3.08e-6 pd=3.08e-6 ; overlap of 1.2 um against xm1's 8 um at gain 6
xd2 PA INN PA VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408e-12 ad=0.408e-12 ps=3.08e-6 pd=3.08e-6 ; matches xd1

* preamplifier loads
* The bleeds take about half of each side's current, so the strongly inverted diodes set a
* gain near 6 from a device ratio and still sit 0.15 V below TAIL.
xm3 PA PA VSS VSS sg13_lv_nmos w=0.3u l=5u as=0.102e-12 ad=0.102e-12 ps=1.28e-6 pd=1.28e-6 ; gm/ID 7 at 0.65 uA, 1.5 um2 for 0.7 mV at the input
xm4 PB PB VSS VSS sg13_lv_nmos w=0.3u l=5u as=0.102e-12 ad=0.102e-12 ps=1.28e-6 pd=1.28e-6 ; matches xm3
xbla PA BB VSS VSS sg13_lv_nmos w=0.6u l=6u ng=2 as=0.204e-12 ad=0.09e-12 ps=2.56e-6 pd=1.2e-6 ; two units of xndb, 0.6 uA bleed
xblb PB BB VSS VSS sg13_lv_nmos w=0.6u l=6u ng=2 as=0.204e-12 ad=0.09e-12 ps=2.56e-6 pd=1.2e-6 ; matches xbla

* hysteresis stage
xmh TAIL2 BN VSS VSS sg13_lv_nmos w=12u l=2u ng=12 as=2.18e-12 ad=1.8e-12 ps=18.36e-6 pd=15.6e-6 ; 12 units of xnd, 3 uA
xm5 HA PA TAIL2 VSS sg13_lv_nmos w=1.4u l=0.7u as=0.476e-12 ad=0.476e-12 ps=3.48e-6 pd=3.48e-6 ; gm/ID 19, 1 um2 for 0.9 mV at the input
xm6 HB PB TAIL2 VSS sg13_lv_nmos w=1.4u l=0.7u as=0.476e-12 ad=0.476e-12 ps=3.48e-6 pd=3.48e-6 ; matches xm5

* hysteresis loads
* The cross-coupled devices are 1.6 times the diodes and the diodes carry 23 kOhm of rppd.
* The ratio alone would make the hysteresis fall at ff_hot and the resistor alone would make
* it rise, so together they hold 28 mV at this stage (4.5 mV at the input) within 4%.
xm7 HA HA RA VDD sg13_lv_pmos w=0.2u l=0.13u as=0.068e-12 ad=0.068e-12 ps=1.08e-6 pd=1.08e-6 ; short and narrow, this node sets the regeneration time
xm8 HB HB RB VDD sg13_lv_pmos w=0.2u l=0.13u as=0.068e-12 ad=0.068e-12 ps=1.08e-6 pd=1.08e-6 ; matches xm7
xra RA VDD VDD rppd w=0.5u l=45u ; 23 kOhm, resistive share of the hysteresis
xrb RB VDD VDD rppd w=0.5u l=45u ; matches xra
xm9 HA HB VDD VDD sg13_lv_pmos w=0.32u l=0.13u as=0.1088e-12 ad=0.1088e-12 ps=1.32e-6 pd=1.32e-6 ; 1.6 times xm7, ratio share of the hysteresis
xm10 HB HA VDD VDD sg13_lv_pmos w=0.32u l=0.13u as=0.1088e-12 ad=0.1088e-12 ps=1.32e-6 pd=1.32e-6 ; matches xm9

* kickback neutralisation
* The stage 2 drains swing 0.6 V, and through xm5 and xm6 that pushed the preamplifier back
* against the flip. A shorted device on the opposite drain cancels the overlap charge.
xn5 HB PA HB VSS sg13_lv_nmos w=0.7u l=0.13u as=0.238e-12 ad=0.238e-12 ps=2.08e-6 pd=2.08e-6 ; two overlaps of 0.7 um match xm5's drain overlap
xn6 HA PB HA VSS sg13_lv_nmos w=0.7u l=0.13u as=0.238e-12 ad=0.238e-12 ps=2.08e-6 pd=2.08e-6 ; matches xn5

* push-pull stage
* The pull-down is a mirror switched by HA, and xml limits its branch to one unit so that
* only 0.5 uA flows while OUT is low. The pull-up draws nothing in either state.
xm11 STAGE2 HB VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6 ; several uA of pull-up once HB falls
xml LIMIT IB VDD VDD sg13_lv_pmos w=2u l=2u as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6 ; one unit, 0.5 uA limit
xm12 PULL HA LIMIT VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051e-12 ad=0.051e-12 ps=0.98e-6 pd=0.98e-6 ; minimum switch, light on HA
xm13 PULL PULL VSS VSS sg13_lv_nmos w=0.2u l=0.25u as=0.068e-12 ad=0.068e-12 ps=1.08e-6 pd=1.08e-6 ; small diode keeps PULL fast
xm14 STAGE2 PULL VSS VSS sg13_lv_nmos w=0.8u l=0.25u as=0.272e-12 ad=0.272e-12 ps=2.28e-6 pd=2.28e-6 ; 4 times xm13, 2 uA of pull-down

* output buffer
xmp1 MID STAGE2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102e-12 ad=0.102e-12 ps=1.28e-6 pd=1.28e-6 ; small, keeps STAGE2 light
xmn1 MID STAGE2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051e-12 ad=0.051e-12 ps=0.98e-6 pd=0.98e-6 ; half the PMOS width
xmp OUT MID VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6 ; drives 30 fF plus a gate in under 1 ns
xmn OUT MID VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6 ; half the PMOS width
.ends
