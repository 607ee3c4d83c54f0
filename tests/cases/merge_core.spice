* merge_core, a slice of M1 and the load MIMs of xosc_core as Magic extracts it
.subckt merge_core XI XO VSS
X0 XO XI VSS VSS sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.3u pre_layout=0
X1 VSS XI XO VSS sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.3u pre_layout=0
X2 XI VSS cap_cmim l=15.9u w=15.9u
X3 XO XI VSS VSS sg13_lv_nmos ad=0.57p pd=3.38u as=1.02p ps=6.68u w=3u l=0.3u pre_layout=0
X4 XO VSS cap_cmim l=15.9u w=15.9u
X5 VSS XI XO VSS sg13_lv_nmos ad=1.02p pd=6.68u as=0.57p ps=3.38u w=3u l=0.3u pre_layout=0
X6 XI VSS cap_cmim l=15.9u w=15.9u
X7 XO VSS cap_cmim l=15.9u w=15.9u
X8 XO XI VSS VSS sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.3u pre_layout=0
X9 XI VSS cap_cmim l=15.9u w=15.9u
X10 VSS XI VSS VSS sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.3u pre_layout=0
X11 VSS XI cap_cmim l=15.9u w=15.9u
X12 VSS VSS VSS VSS sg13_lv_nmos ad=0.57p pd=3.38u as=0 ps=0 w=3u l=0.3u pre_layout=0
Cw0 XI XO 1.04356e-15
Cw1 VSS XI 3.32796e-15
Cw2 VSS XO 7.73185e-15
.ends merge_core
