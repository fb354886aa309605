* usb_path, a few fingers as Magic writes them (written for the merge test)
.subckt usb_path A B VDD VSS
X0 A B VDD VDD sg13_lv_pmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u l=8u pre_layout=0
X1 VDD B A VDD sg13_lv_pmos ad=0.17p pd=1.68u as=95f ps=0.88u w=0.5u l=8u pre_layout=0
X2 VDD VDD VDD VDD sg13_lv_pmos ad=0.17p pd=1.68u as=0 ps=0 w=0.5u l=8u pre_layout=0
X3 A B VDD VDD sg13_lv_pmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u l=4u pre_layout=0
X4 A B VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=2u l=1u ng=2 pre_layout=0
X5 A B VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=1u pre_layout=0
X6 A B cap_cmim l=12.9u w=12.9u
Cw0 A VSS 2.5e-15
.ends usb_path
