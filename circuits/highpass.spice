* highpass, first order at the carrier
.subckt highpass INP INN OUTP OUTN VCM VSS

* series arm, 2 capacitor units each (same units as the lowpass)
xcp1 INP OUTP cap_cmim w=12.9e-6 l=12.9e-6
xcp2 INP OUTP cap_cmim w=12.9e-6 l=12.9e-6
xcn1 INN OUTN cap_cmim w=12.9e-6 l=12.9e-6
xcn2 INN OUTN cap_cmim w=12.9e-6 l=12.9e-6

* shunt arm to VCM, 4 resistor units each
xrp1 OUTP np1 VSS rppd w=0.5e-6 l=72e-6 b=0
xrp2 np1 np2 VSS rppd w=0.5e-6 l=72e-6 b=0
xrp3 np2 np3 VSS rppd w=0.5e-6 l=72e-6 b=0
xrp4 np3 VCM VSS rppd w=0.5e-6 l=72e-6 b=0
xrn1 OUTN nn1 VSS rppd w=0.5e-6 l=72e-6 b=0
xrn2 nn1 nn2 VSS rppd w=0.5e-6 l=72e-6 b=0
xrn3 nn2 nn3 VSS rppd w=0.5e-6 l=72e-6 b=0
xrn4 nn3 VCM VSS rppd w=0.5e-6 l=72e-6 b=0
.ends highpass
