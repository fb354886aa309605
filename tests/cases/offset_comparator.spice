* comparator cut down to its input devices, for the offset copy tests
.subckt comparator INP INN OUT IB VDD VSS HOLD REF
xm1 PA INP TAIL VDD sg13_lv_pmos w=8u l=0.5u ng=4
xm2 PB INN TAIL VDD sg13_lv_pmos w=8u l=0.5u ng=4
xd1 PB INP PB VDD sg13_lv_pmos w=1.2u l=0.13u
xd2 PA INN PA VDD sg13_lv_pmos w=1.2u l=0.13u
xmt TAIL IB VDD VDD sg13_lv_pmos w=10u l=2u ng=5
.ends comparator
