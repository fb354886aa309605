* lowpass, first order at the carrier
.subckt lowpass INP INN OUTP OUTN VCM VSS

* series arm, one resistor unit each: four 72 um runs joined by three bends
* tau = R(C + Cin) = 79.6 ns with Cin of 19 fF
xrp INP OUTP VSS rppd w=0.5e-6 l=72e-6 b=3 ; 149 kOhm with the bends
xrn INN OUTN VSS rppd w=0.5e-6 l=72e-6 b=3 ; matches xrp

* shunt arm, 2 capacitor units each (0.5 pF, 25 times the comparator input)
xcp1 OUTP VCM cap_cmim w=12.9e-6 l=12.9e-6 ; 0.25 pF unit
xcp2 OUTP VCM cap_cmim w=12.9e-6 l=12.9e-6 ; 0.25 pF unit
xcn1 OUTN VCM cap_cmim w=12.9e-6 l=12.9e-6 ; 0.25 pF unit
xcn2 OUTN VCM cap_cmim w=12.9e-6 l=12.9e-6 ; 0.25 pF unit
.ends lowpass
