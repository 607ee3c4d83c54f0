* merge_reg, the sensing gate of xosc_reg as Magic extracts it
.subckt merge_reg XI g6 d6 s0 n7 VSS
X0 VSS VSS VSS VSS sg13_lv_nmos ad=1.36p pd=8.68u as=0 ps=0 w=4u l=1.5u pre_layout=0
X1 d6 g6 s0 VSS sg13_lv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=1.5u pre_layout=0
X2 n7 n7 d6 VSS sg13_lv_nmos ad=1.52p pd=8.38u as=2.72p ps=16.68u w=8u l=0.5u pre_layout=0
X3 d6 g6 s0 VSS sg13_lv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=1.5u pre_layout=0
X4 d6 n7 n7 VSS sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=0.5u pre_layout=0
X5 s0 g6 d6 VSS sg13_lv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=1.5u pre_layout=0
X6 d6 g6 s0 VSS sg13_lv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=1.5u pre_layout=0
X7 g6 n7 cap_cmim l=23.09u w=23.09u
X8 d6 n7 n7 VSS sg13_lv_nmos ad=2.72p pd=16.68u as=1.52p ps=8.38u w=8u l=0.5u pre_layout=0
X9 d6 g6 s0 VSS sg13_lv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=1.5u pre_layout=0
X10 g6 XI cap_cmim l=18.8u w=18.8u
X11 n7 n7 d6 VSS sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=0.5u pre_layout=0
X12 d6 g6 s0 VSS sg13_lv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=1.5u pre_layout=0
X13 g6 VSS cap_cmim l=12.91u w=12.91u
X14 VSS VSS VSS VSS sg13_lv_nmos ad=1.36p pd=8.68u as=0 ps=0 w=4u l=1.5u pre_layout=0
X15 d6 VSS cap_cmim l=18.26u w=18.26u
X16 d6 VSS cap_cmim l=18.26u w=18.26u
Cw0 XI g6 1.77566e-15
Cw1 d6 g6 1.06017e-15
Cw2 g6 s0 2.44759e-15
Cw3 g6 VSS 4.1e-15
.ends merge_reg
