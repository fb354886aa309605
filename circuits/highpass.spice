* highpass, first order at the carrier
.subckt highpass INP INN OUTP OUTN VCM VSS

* series arm, 2 capacitor units each (same units as the lowpass)
xcp1 INP OUTP cap_cmim w=12.9e-6 l=12.9e-6
xcp2 INP OUTP cap_cmim w=12.9e-6 l=12.9e-6
xcn1 INN OUTN cap_cmim w=12.9e-6 l=12.9e-6
xcn2 INN OUTN cap_cmim w=12.9e-6 l=12.9e-6

* shunt arm to VCM, the same resistor unit
xrp OUTP VCM VSS rppd w=0.5e-6 l=72e-6 b=3
xrn OUTN VCM VSS rppd w=0.5e-6 l=72e-6 b=3
.ends highpass
