* highpass, first order at the carrier
.subckt highpass INP INN OUTP OUTN VCM VSS

* series arm, 2 capacitor units each (same units as the lowpass)
xcp1 INP OUTP cap_cmim w=12.9e-6 l=12.9e-6 ; 0.25 pF unit
xcp2 INP OUTP cap_cmim w=12.9e-6 l=12.9e-6 ; 0.25 pF unit
xcn1 INN OUTN cap_cmim w=12.9e-6 l=12.9e-6 ; 0.25 pF unit
xcn2 INN OUTN cap_cmim w=12.9e-6 l=12.9e-6 ; 0.25 pF unit

* shunt arm to VCM, the same resistor unit
xrp OUTP VCM VSS rppd w=0.5e-6 l=72e-6 b=3 ; same unit as the lowpass
xrn OUTN VCM VSS rppd w=0.5e-6 l=72e-6 b=3 ; matches xrp
.ends highpass
