* demod: hailink-demod top
.subckt demod VDD VSS INP INN IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TEST TIN TOUT RST_N BCLK DATA
xbias IREF INP INN VCM IBL IBU IBD VDD VSS bias
xlp INP INN LPP LPN VCM VSS lowpass
xcmp LPP LPN CARRIER IBL VDD VSS comparator
xusb INP INN VCM IBU IBD TEST TIN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 USBD TOUT IOS VDD VSS usb_path
xedge CARRIER USBD IOS RST_N EDGE VDD VSS edge_detect
xlogic CARRIER EDGE RST_N BCLK DATA VDD VSS demod_logic

* estimated wire loads: the filter outputs, bias lines across the macro, and the XOR inputs
* the low-pass outputs carry what the drawn high-pass outputs carry (21 fF), so both time constants match
cw_lpp LPP VSS 21f
cw_lpn LPN VSS 21f
cw_ibl IBL VSS 20f
cw_ibu IBU VSS 20f
cw_ibd IBD VSS 20f
cw_ios IOS VSS 20f
cw_carrier CARRIER VSS 30f
cw_usbd USBD VSS 20f
cw_edge EDGE VSS 20f
.ends demod
