* flat usb_path without the Miller device on hpp in the extraction's naming, for the offset copy tests
.subckt usb_path INP INN VCM IBU IBD TEST TIN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 USBD TOUT IOS VDD VSS
X10 INP hpp cap_cmim l=12.9u w=12.9u
X54 hpp VCM VSS rppd l=72u w=0.5u b=3 ps=0.18u
X145 xcmp_pa hpn xcmp_pa VDD sg13_lv_pmos w=1.2e-06 l=0.13u ng=1
X158 xcmp_pa hpp xcmp_tail VDD sg13_lv_pmos w=8e-06 l=0.5u ng=4
X159 xcmp_pb hpn xcmp_tail VDD sg13_lv_pmos w=8e-06 l=0.5u ng=4
X160 xcmp_tail IBU VDD VDD sg13_lv_pmos w=10e-06 l=2u ng=5
Cw327 hpn hpp 2.36463e-15
.ends usb_path
