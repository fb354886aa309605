* edge_detect: XOR and deglitching one-shot
* While the XOR of A and B is high, a copy of the trimmed current discharges RAMP from VDD,
* and a weak PMOS senses a fixed drop below VDD as each delay line stage does, so the
* threshold keeps a share of the trimmed delay over process and temperature. A pulse that
* outlasts it sets a latch that drives EDGE, and a small ramp on the same current keeps the
* latch set for at least 10 ns after XOR falls. The XOR is gated by ENABLE (the logic's RST_N)
* ahead of the ramps, so while RST_N is low the latch stays reset, and a release or a glitch of
* RST_N acts as the start or end of an XOR pulse and never cuts EDGE short.
.subckt edge_detect A B IOS ENABLE EDGE VDD VSS

* input inverters, minimum size
xma1 AB A VSS VSS sg13_lv_nmos w=0.5e-6 l=0.13e-6 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6 ; minimum, loads CARRIER lightly
xma2 AB A VDD VDD sg13_lv_pmos w=1e-6 l=0.13e-6 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6 ; twice the NMOS for equal edges
xmb1 BB B VSS VSS sg13_lv_nmos w=0.5e-6 l=0.13e-6 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6 ; minimum, loads the delayed path lightly
xmb2 BB B VDD VDD sg13_lv_pmos w=1e-6 l=0.13e-6 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6 ; twice the NMOS for equal edges

* complementary XOR, PMOS twice the NMOS for equal edges
xmx1 XR A nx1 VSS sg13_lv_nmos w=0.5e-6 l=0.13e-6 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6 ; minimum, series pair
xmx2 nx1 B VSS VSS sg13_lv_nmos w=0.5e-6 l=0.13e-6 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6 ; minimum, series pair
xmx3 XR AB nx2 VSS sg13_lv_nmos w=0.5e-6 l=0.13e-6 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6 ; minimum, series pair
xmx4 nx2 BB VSS VSS sg13_lv_nmos w=0.5e-6 l=0.13e-6 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6 ; minimum, series pair
xmx5 XR A px1 VDD sg13_lv_pmos w=1e-6 l=0.13e-6 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6 ; twice the NMOS, series pair
xmx6 px1 BB VDD VDD sg13_lv_pmos w=1e-6 l=0.13e-6 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6 ; twice the NMOS, series pair
xmx7 XR AB px2 VDD sg13_lv_pmos w=1e-6 l=0.13e-6 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6 ; twice the NMOS, series pair
xmx8 px2 B VDD VDD sg13_lv_pmos w=1e-6 l=0.13e-6 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6 ; twice the NMOS, series pair

* XOR gated by ENABLE
xmxi XORB XR ng VSS sg13_lv_nmos w=1e-6 l=0.13e-6 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6 ; series pair, each twice the minimum so XORB falls as fast as an inverter's
xmxk ng ENABLE VSS VSS sg13_lv_nmos w=1e-6 l=0.13e-6 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6 ; matches xmxi
xmxj XORB XR VDD VDD sg13_lv_pmos w=1e-6 l=0.13e-6 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6 ; NAND pull-up, as the inverter's
xmxl XORB ENABLE VDD VDD sg13_lv_pmos w=1e-6 l=0.13e-6 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6 ; matches xmxj
xmxm XOR XORB VSS VSS sg13_lv_nmos w=0.5e-6 l=0.13e-6 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6 ; minimum
xmxn XOR XORB VDD VDD sg13_lv_pmos w=1e-6 l=0.13e-6 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6 ; twice the NMOS for equal edges

* trimmed current from the delay line
xmd IOS IOS VSS VSS sg13_lv_nmos w=1e-6 l=6e-6 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6 ; diode for the delay line's 188 nA, L=6u so the copies hold their current over VDD

* ramp, precharged while XOR is low
xmpre RAMP XOR VDD VDD sg13_lv_pmos w=0.3e-6 l=0.13e-6 as=0.102e-12 ad=0.102e-12 ps=1.28e-6 pd=1.28e-6 ; precharges RAMP in about 1 ns
xmr RAMP IOS SR VSS sg13_lv_nmos w=1e-6 l=6e-6 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6 ; 1:1 copy of IOS discharges RAMP
xmsw SR XOR VSS VSS sg13_lv_nmos w=0.5e-6 l=0.13e-6 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6 ; switch under the mirror, so SR and not RAMP takes the charge step
xcr VSS RAMP VSS VSS sg13_lv_nmos w=1e-6 l=0.9e-6 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6 ; gate cap, the delay node's device, sets the threshold near 47 ns

* ramp sense, the delay stage's own PMOS at the stage current
xmt LATE RAMP VDD VDD sg13_lv_pmos w=0.15e-6 l=0.5e-6 as=0.051e-12 ad=0.051e-12 ps=0.98e-6 pd=0.98e-6 ; weak, trips a fixed drop below VDD near its ZTC
xml LATE IOS VSS VSS sg13_lv_nmos w=2e-6 l=6e-6 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6 ; two IOS, the delay stage's current
xmlr LATE XORB VSS VSS sg13_lv_nmos w=0.3e-6 l=0.13e-6 as=0.102e-12 ad=0.102e-12 ps=1.28e-6 pd=1.28e-6 ; clears LATE in about 1 ns once XOR falls
xml1 LATEB LATE VSS VSS sg13_lv_nmos w=0.5e-6 l=0.13e-6 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6 ; minimum, squares up LATE
xml2 LATEB LATE VDD VDD sg13_lv_pmos w=1e-6 l=0.13e-6 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6 ; twice the NMOS for equal edges
xml3 RUN LATEB VSS VSS sg13_lv_nmos w=0.5e-6 l=0.13e-6 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6 ; minimum
xml4 RUN LATEB VDD VDD sg13_lv_pmos w=1e-6 l=0.13e-6 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6 ; twice the NMOS for equal edges

* set while XOR is high and the ramp has tripped
xms1 SETN XOR ns1 VSS sg13_lv_nmos w=0.5e-6 l=0.13e-6 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6 ; minimum, series pair
xmsd ns1 RUN VSS VSS sg13_lv_nmos w=0.5e-6 l=0.13e-6 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6 ; minimum, series pair
xms3 SETN XOR VDD VDD sg13_lv_pmos w=0.5e-6 l=0.13e-6 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6 ; NAND pull-up
xms4 SETN RUN VDD VDD sg13_lv_pmos w=0.5e-6 l=0.13e-6 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6 ; NAND pull-up

* hold ramp, precharged while XOR is high and discharged by a copy of IOS once it falls
* In idle the ramp has run out, so the reset below stays asserted and the latch has a
* single operating point.
xmhp HOLD XORB VDD VDD sg13_lv_pmos w=0.3e-6 l=0.13e-6 as=0.102e-12 ad=0.102e-12 ps=1.28e-6 pd=1.28e-6 ; precharges the hold ramp in under 1 ns
xmh HOLD IOS SH VSS sg13_lv_nmos w=1e-6 l=6e-6 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6 ; 1:1 copy of IOS, so the hold tracks the threshold
xmhs SH XORB VSS VSS sg13_lv_nmos w=0.5e-6 l=0.13e-6 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6 ; minimum switch under the mirror
xch VSS HOLD VSS VSS sg13_lv_nmos w=0.5e-6 l=0.3e-6 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6 ; gate cap, with the parasitics holds EDGE about 16 ns after XOR falls

* hold sense
xmht DONE HOLD VDD VDD sg13_lv_pmos w=0.15e-6 l=0.5e-6 as=0.051e-12 ad=0.051e-12 ps=0.98e-6 pd=0.98e-6 ; weak, trips a fixed drop below VDD like xmt
xmhl DONE IOS SD VSS sg13_lv_nmos w=1e-6 l=6e-6 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6 ; copy of IOS
xmhq SD Q VSS VSS sg13_lv_nmos w=0.5e-6 l=0.13e-6 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6 ; minimum switch, no sink current while the latch is clear
xmhr DONE XOR VSS VSS sg13_lv_nmos w=0.3e-6 l=0.13e-6 as=0.102e-12 ad=0.102e-12 ps=1.28e-6 pd=1.28e-6 ; small, clears DONE as soon as XOR rises

* reset once XOR is low and the hold has run out
xmr1 RSTN XORB nr1 VSS sg13_lv_nmos w=0.5e-6 l=0.13e-6 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6 ; minimum, series pair
xmr2 nr1 DONE VSS VSS sg13_lv_nmos w=0.5e-6 l=0.13e-6 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6 ; minimum, series pair
xmr3 RSTN XORB VDD VDD sg13_lv_pmos w=0.5e-6 l=0.13e-6 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6 ; NAND pull-up
xmr4 RSTN DONE VDD VDD sg13_lv_pmos w=0.5e-6 l=0.13e-6 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6 ; NAND pull-up

* set-reset latch of two NANDs
xmq1 Q SETN nq1 VSS sg13_lv_nmos w=0.5e-6 l=0.13e-6 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6 ; minimum, series pair
xmq2 nq1 QB VSS VSS sg13_lv_nmos w=0.5e-6 l=0.13e-6 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6 ; minimum, series pair
xmq3 Q SETN VDD VDD sg13_lv_pmos w=0.5e-6 l=0.13e-6 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6 ; NAND pull-up
xmq4 Q QB VDD VDD sg13_lv_pmos w=0.5e-6 l=0.13e-6 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6 ; NAND pull-up
xmb3 QB RSTN nq2 VSS sg13_lv_nmos w=0.5e-6 l=0.13e-6 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6 ; minimum, series pair
xmb4 nq2 Q VSS VSS sg13_lv_nmos w=0.5e-6 l=0.13e-6 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6 ; minimum, series pair
xmb5 QB RSTN VDD VDD sg13_lv_pmos w=0.5e-6 l=0.13e-6 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6 ; NAND pull-up
xmb6 QB Q VDD VDD sg13_lv_pmos w=0.5e-6 l=0.13e-6 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6 ; NAND pull-up

* output, first inverter skewed high so only a committed latch reaches EDGE
xmo3 EN Q VSS VSS sg13_lv_nmos w=0.3e-6 l=0.13e-6 as=0.102e-12 ad=0.102e-12 ps=1.28e-6 pd=1.28e-6 ; narrow, moves the trip above the latch's balance point
xmo4 EN Q VDD VDD sg13_lv_pmos w=1e-6 l=0.13e-6 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6 ; strong against xmo3
xmo1 EDGE EN VSS VSS sg13_lv_nmos w=1e-6 l=0.13e-6 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6 ; drives 20 fF of wire and the capture flop's clock
xmo2 EDGE EN VDD VDD sg13_lv_pmos w=2e-6 l=0.13e-6 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6 ; twice the NMOS for equal edges

* estimated wire loads on the series and switched nodes
* Left at their junction capacitance alone, these nodes float while their switch is off and
* stalled the link's transient with "timestep too small".
cw_sr SR VSS 0.5f
cw_sh SH VSS 0.5f
cw_sd SD VSS 0.5f
cw_ns1 ns1 VSS 0.5f
cw_nr1 nr1 VSS 0.5f
cw_nq1 nq1 VSS 0.5f
cw_nq2 nq2 VSS 0.5f
cw_ng ng VSS 0.5f
* the reset loop's sense nodes: with device capacitance alone a trim transient stopped there
* when the latch cleared (doc/failures.rst, "Model's trim search stalled in the edge detector's reset loop")
cw_done DONE VSS 0.5f
cw_rstn RSTN VSS 0.5f
.ends edge_detect
