* lowpass, first order at the carrier
.subckt lowpass INP INN OUTP OUTN VCM VSS

* series arm, 4 resistor units each (tau = R(C + Cin) = 79.6 ns with Cin near 20 fF)
xrp1 INP np1 VSS rppd w=0.5e-6 l=72e-6 b=0
xrp2 np1 np2 VSS rppd w=0.5e-6 l=72e-6 b=0
xrp3 np2 np3 VSS rppd w=0.5e-6 l=72e-6 b=0
xrp4 np3 OUTP VSS rppd w=0.5e-6 l=72e-6 b=0
xrn1 INN nn1 VSS rppd w=0.5e-6 l=72e-6 b=0
xrn2 nn1 nn2 VSS rppd w=0.5e-6 l=72e-6 b=0
xrn3 nn2 nn3 VSS rppd w=0.5e-6 l=72e-6 b=0
xrn4 nn3 OUTN VSS rppd w=0.5e-6 l=72e-6 b=0

* shunt arm, 2 capacitor units each (0.5 pF, 25 times the comparator input)
xcp1 OUTP VCM cap_cmim w=12.9e-6 l=12.9e-6
xcp2 OUTP VCM cap_cmim w=12.9e-6 l=12.9e-6
xcn1 OUTN VCM cap_cmim w=12.9e-6 l=12.9e-6
xcn2 OUTN VCM cap_cmim w=12.9e-6 l=12.9e-6
.ends lowpass
