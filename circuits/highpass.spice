* highpass, first order at the carrier
.subckt highpass INP INN OUTP OUTN VCM VSS

* series arm, 6 capacitor units each (same units as the lowpass)
* The passband gain is C/(C + Cload). The comparator input, its wiring and the resistor end
* load each output with 59 fF, so C is 1.44 pF at tt, 22 to 27 times the load over the corners.
* The top plate is the output, so the bottom plate's substrate capacitance sits on the input.
xcp1 OUTP INP cap_cmim w=12.6e-6 l=12.6e-6 ; 0.24 pF unit, 13.2 um pitch fits 4 a leg across the core
xcp2 OUTP INP cap_cmim w=12.6e-6 l=12.6e-6 ; 0.24 pF unit
xcp3 OUTP INP cap_cmim w=12.6e-6 l=12.6e-6 ; 0.24 pF unit
xcp4 OUTP INP cap_cmim w=12.6e-6 l=12.6e-6 ; 0.24 pF unit
xcp5 OUTP INP cap_cmim w=12.6e-6 l=12.6e-6 ; 0.24 pF unit
xcp6 OUTP INP cap_cmim w=12.6e-6 l=12.6e-6 ; 0.24 pF unit
xcn1 OUTN INN cap_cmim w=12.6e-6 l=12.6e-6 ; 0.24 pF unit
xcn2 OUTN INN cap_cmim w=12.6e-6 l=12.6e-6 ; 0.24 pF unit
xcn3 OUTN INN cap_cmim w=12.6e-6 l=12.6e-6 ; 0.24 pF unit
xcn4 OUTN INN cap_cmim w=12.6e-6 l=12.6e-6 ; 0.24 pF unit
xcn5 OUTN INN cap_cmim w=12.6e-6 l=12.6e-6 ; 0.24 pF unit
xcn6 OUTN INN cap_cmim w=12.6e-6 l=12.6e-6 ; 0.24 pF unit

* shunt arm to VCM, the same resistor unit
xrp OUTP VCM VSS rppd w=0.5e-6 l=51.6e-6 b=1 ; same unit as the lowpass
xrn OUTN VCM VSS rppd w=0.5e-6 l=51.6e-6 b=1 ; matches xrp
.ends highpass
