* edge_detect: XOR and deglitching one-shot
.subckt edge_detect A B IOS EDGE VDD VSS

* input inverters, minimum size
xma1 AB A VSS VSS sg13_lv_nmos w=0.5e-6 l=0.13e-6 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6 ; minimum, loads CARRIER lightly
xma2 AB A VDD VDD sg13_lv_pmos w=1e-6 l=0.13e-6 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6 ; twice the NMOS for equal edges
xmb1 BB B VSS VSS sg13_lv_nmos w=0.5e-6 l=0.13e-6 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6 ; minimum, loads the delayed path lightly
xmb2 BB B VDD VDD sg13_lv_pmos w=1e-6 l=0.13e-6 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6 ; twice the NMOS for equal edges

* complementary XOR, PMOS twice the NMOS for equal edges
xmx1 XOR A nx1 VSS sg13_lv_nmos w=0.5e-6 l=0.13e-6 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6 ; minimum, series pair
xmx2 nx1 B VSS VSS sg13_lv_nmos w=0.5e-6 l=0.13e-6 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6 ; minimum, series pair
xmx3 XOR AB nx2 VSS sg13_lv_nmos w=0.5e-6 l=0.13e-6 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6 ; minimum, series pair
xmx4 nx2 BB VSS VSS sg13_lv_nmos w=0.5e-6 l=0.13e-6 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6 ; minimum, series pair
xmx5 XOR A px1 VDD sg13_lv_pmos w=1e-6 l=0.13e-6 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6 ; twice the NMOS, series pair
xmx6 px1 BB VDD VDD sg13_lv_pmos w=1e-6 l=0.13e-6 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6 ; twice the NMOS, series pair
xmx7 XOR AB px2 VDD sg13_lv_pmos w=1e-6 l=0.13e-6 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6 ; twice the NMOS, series pair
xmx8 px2 B VDD VDD sg13_lv_pmos w=1e-6 l=0.13e-6 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6 ; twice the NMOS, series pair

* trimmed current from the delay line, same unit as the delay line's mirror
xmd IOS IOS VSS VSS sg13_lv_nmos w=1e-6 l=2e-6 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6 ; diode for the delay line's 188 nA, L=2u for mirror accuracy
xms1 SINK IOS VSS VSS sg13_lv_nmos w=1e-6 l=2e-6 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6 ; 1:1 copy of IOS discharges the ramp

* one-shot ramp: precharged while XOR is low, discharged by the trimmed current while high
xmpre RAMP XOR VDD VDD sg13_lv_pmos w=1e-6 l=0.13e-6 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6 ; precharges the ramp in under 5 ns once XOR falls
xmsw RAMP XOR SINK VSS sg13_lv_nmos w=0.5e-6 l=0.13e-6 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6 ; minimum switch, drop small against the mirror
* threshold (8.6 fF + 8 fF of gates and drains) x VDD/2 / 188 nA, 47 to 48 ns at every corner
xcr RAMP VSS cap_cmim w=2.4e-6 l=2.4e-6 ; 8.6 fF sets the 47 ns threshold with the gates and drains

* ramp detector, long NMOS so the slow ramp trips near VDD/2
xmt1 LATE RAMP VSS VSS sg13_lv_nmos w=0.5e-6 l=0.5e-6 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6 ; L=0.5u keeps the slow ramp's crowbar current low
xmt2 LATE RAMP VDD VDD sg13_lv_pmos w=1e-6 l=0.5e-6 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6 ; L=0.5u, twice the NMOS width to trip near VDD/2

* EDGE = XOR and LATE
xmn1 EN XOR nn1 VSS sg13_lv_nmos w=1e-6 l=0.13e-6 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6 ; NAND pull-down, series pair
xmn2 nn1 LATE VSS VSS sg13_lv_nmos w=1e-6 l=0.13e-6 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6 ; NAND pull-down, series pair
xmn3 EN XOR VDD VDD sg13_lv_pmos w=1e-6 l=0.13e-6 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6 ; NAND pull-up
xmn4 EN LATE VDD VDD sg13_lv_pmos w=1e-6 l=0.13e-6 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6 ; NAND pull-up

* output driver for the logic's capture flop and wire
xmo1 EDGE EN VSS VSS sg13_lv_nmos w=1e-6 l=0.13e-6 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6 ; drives 20 fF of wire and the capture flop's clock
xmo2 EDGE EN VDD VDD sg13_lv_pmos w=2e-6 l=0.13e-6 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6 ; twice the NMOS for equal edges
.ends edge_detect
