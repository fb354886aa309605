* comparator with hysteresis
.subckt comparator INP INN OUT IB VDD VSS

* bias mirror
xmb IB IB VDD VDD sg13_lv_pmos w=2u l=2u as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6 ; 0.5 uA diode, L=2u for mirror accuracy
xmt TAIL IB VDD VDD sg13_lv_pmos w=20u l=2u ng=4 as=4e-12 ad=3e-12 ps=22.8e-6 pd=21.2e-6 ; 10x mirror, 5 uA tail
xms STAGE2 IB VDD VDD sg13_lv_pmos w=6u l=2u ng=2 as=1.2e-12 ad=0.9e-12 ps=8.4e-6 pd=6.9e-6 ; 3x mirror, 1.5 uA pull-up, below the load current after the flip

* input pair
xm1 NODEA INP TAIL TAIL sg13_lv_pmos w=10u l=0.5u ng=4 as=2e-12 ad=1.5e-12 ps=12.8e-6 pd=11.2e-6 ; gm/ID 21 at 2.5 uA, 5 um2 for 1.4 mV offset, Cin 19 fF
xm2 NODEB INN TAIL TAIL sg13_lv_pmos w=10u l=0.5u ng=4 as=2e-12 ad=1.5e-12 ps=12.8e-6 pd=11.2e-6 ; matches xm1

* diode loads
* The diodes carry source resistors instead of being narrower than the cross-coupled pair.
* The hysteresis then follows iref times the rppd sheet, which the system holds nearly
* constant, rather than kT/q.
xm3 NODEA NODEA SRCA VSS sg13_lv_nmos w=1u l=1u as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6 ; gm/ID 11, 1 um2 for matching against xm6
xm4 NODEB NODEB SRCB VSS sg13_lv_nmos w=1u l=1u as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6 ; matches xm5
xra SRCA VSS VSS rppd w=0.5u l=13.5u ; 7 kOhm, sets the hysteresis
xrb SRCB VSS VSS rppd w=0.5u l=13.5u ; matches xra

* cross-coupled loads
xm5 NODEA NODEB VSS VSS sg13_lv_nmos w=1u l=1u as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6 ; same size as the diodes
xm6 NODEB NODEA VSS VSS sg13_lv_nmos w=1u l=1u as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6 ; same size as the diodes

* second stage
xm7 STAGE2 NODEB VSS VSS sg13_lv_nmos w=1u l=0.5u as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6 ; 2x the diode W/L, short L to keep node B light

* output inverter
xmp OUT STAGE2 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6 ; drives 30 fF plus a gate in under 1 ns
xmn OUT STAGE2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6 ; half the PMOS width
.ends
