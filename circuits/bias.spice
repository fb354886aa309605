* bias: reference mirrors, VCM and input common mode
.subckt bias IREF INP INN VCM IBL IBU IBD VDD VSS

* reference diode, two units of 0.5 uA (gm/ID about 20, L=4u for matching and output resistance)
xmr1 IREF IREF VSS VSS sg13_lv_nmos w=1e-6 l=4e-6 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6 ; 0.5 uA unit, gm/ID about 20, L=4u for matching
xmr2 IREF IREF VSS VSS sg13_lv_nmos w=1e-6 l=4e-6 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6 ; second unit, so IREF splits in two

* block references, one unit each (0.5 x IREF sunk from the block's PMOS diode)
xml IBL IREF VSS VSS sg13_lv_nmos w=1e-6 l=4e-6 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6 ; one unit, 0.5 uA to the LSB comparator
xmu IBU IREF VSS VSS sg13_lv_nmos w=1e-6 l=4e-6 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6 ; one unit, 0.5 uA to the USB comparator
xmd IBD IREF VSS VSS sg13_lv_nmos w=1e-6 l=4e-6 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6 ; one unit, 0.5 uA to the delay DAC

* VCM current, 0.5 uA into a PMOS diode, doubled by the mirror
xmv pdiode IREF VSS VSS sg13_lv_nmos w=1e-6 l=4e-6 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6 ; one unit, 0.5 uA into the PMOS diode
xmpd pdiode pdiode VDD VDD sg13_lv_pmos w=1e-6 l=4e-6 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6 ; PMOS diode, L=4u for matching
xmpv1 VCM pdiode VDD VDD sg13_lv_pmos w=1e-6 l=4e-6 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6 ; first of two units, 1 uA into the VCM resistor
xmpv2 VCM pdiode VDD VDD sg13_lv_pmos w=1e-6 l=4e-6 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6 ; second unit

* VCM resistor, six 96 um runs, 1 uA x 300 kOhm = 0.3 V; IREF and rppd move in opposite directions over the corners
xrv VCM VSS VSS rppd w=0.5e-6 l=96e-6 b=5 ; 300 kOhm, VCM of 0.3 V at 1 uA

* VCM decoupling, 1 pF against coupling from the filters' caps
xcv1 VCM VSS cap_cmim w=18.3e-6 l=18.3e-6 ; 0.5 pF decoupling
xcv2 VCM VSS cap_cmim w=18.3e-6 l=18.3e-6 ; 0.5 pF decoupling

* input common mode for the floating coil, two 96 um runs, about 100 kOhm a side
xrip INP VCM VSS rppd w=0.5e-6 l=96e-6 b=1 ; 100 kOhm, light against the coil's few hundred ohms
xrin INN VCM VSS rppd w=0.5e-6 l=96e-6 b=1 ; 100 kOhm, matches xrip
.ends bias
