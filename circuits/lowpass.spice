* lowpass, first order at the carrier
.subckt lowpass INP INN OUTP OUTN VCM VSS

* series arm, one resistor unit each: two 51.6 um runs joined by one bend
* tau = R(C + Cload) = 79.6 ns at tt. Cload, fitted in the macro, is 59 fF at every corner. Most
* of it is the comparator input with its differential swing, then the wiring as drawn on the
* highpass outputs (21 fF, the estimate in demod.spice) and this resistor's own end (5 fF).
xrp INP OUTP VSS rppd w=0.5e-6 l=51.6e-6 b=1 ; 52.9 kOhm with the bend
xrn INN OUTN VSS rppd w=0.5e-6 l=51.6e-6 b=1 ; matches xrp

* shunt arm, 6 capacitor units each (1.44 pF at tt, 22 to 27 times the load over the corners)
xcp1 OUTP VCM cap_cmim w=12.6e-6 l=12.6e-6 ; 0.24 pF unit
xcp2 OUTP VCM cap_cmim w=12.6e-6 l=12.6e-6 ; 0.24 pF unit
xcp3 OUTP VCM cap_cmim w=12.6e-6 l=12.6e-6 ; 0.24 pF unit
xcp4 OUTP VCM cap_cmim w=12.6e-6 l=12.6e-6 ; 0.24 pF unit
xcp5 OUTP VCM cap_cmim w=12.6e-6 l=12.6e-6 ; 0.24 pF unit
xcp6 OUTP VCM cap_cmim w=12.6e-6 l=12.6e-6 ; 0.24 pF unit
xcn1 OUTN VCM cap_cmim w=12.6e-6 l=12.6e-6 ; 0.24 pF unit
xcn2 OUTN VCM cap_cmim w=12.6e-6 l=12.6e-6 ; 0.24 pF unit
xcn3 OUTN VCM cap_cmim w=12.6e-6 l=12.6e-6 ; 0.24 pF unit
xcn4 OUTN VCM cap_cmim w=12.6e-6 l=12.6e-6 ; 0.24 pF unit
xcn5 OUTN VCM cap_cmim w=12.6e-6 l=12.6e-6 ; 0.24 pF unit
xcn6 OUTN VCM cap_cmim w=12.6e-6 l=12.6e-6 ; 0.24 pF unit
.ends lowpass
