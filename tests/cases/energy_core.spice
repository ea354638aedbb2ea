* a core with the nets and finger counts of lsup_x1, written by hand for the energy and study tests
.subckt core A X VDD IOVDD VSS
X0 a_n A VSS VSS sg13_lv_nmos ad=0.2p pd=1.3u as=0.2p ps=1.3u w=0.8u l=0.13u pre_layout=0
X1 a_n A VSS VSS sg13_lv_nmos ad=0.2p pd=1.3u as=0.2p ps=1.3u w=0.8u l=0.13u pre_layout=0
X2 a_n A VDD VDD sg13_lv_pmos ad=0.1p pd=0.9u as=0.1p ps=0.9u w=0.55u l=0.13u pre_layout=0
X3 a_n A VDD VDD sg13_lv_pmos ad=0.1p pd=0.9u as=0.1p ps=0.9u w=0.55u l=0.13u pre_layout=0
X4 a_n A VDD VDD sg13_lv_pmos ad=0.1p pd=0.9u as=0.1p ps=0.9u w=0.55u l=0.13u pre_layout=0
X5 a_n A VDD VDD sg13_lv_pmos ad=0.1p pd=0.9u as=0.1p ps=0.9u w=0.55u l=0.13u pre_layout=0
X6 n1 A VSS VSS sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.45u pre_layout=0
X7 n1 A VSS VSS sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.45u pre_layout=0
X8 n1 A VSS VSS sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.45u pre_layout=0
X9 n1 A VSS VSS sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.45u pre_layout=0
X10 n1 A VSS VSS sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.45u pre_layout=0
X11 n1 A VSS VSS sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.45u pre_layout=0
X12 n2 a_n VSS VSS sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.45u pre_layout=0
X13 n2 a_n VSS VSS sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.45u pre_layout=0
X14 n2 a_n VSS VSS sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.45u pre_layout=0
X15 n2 a_n VSS VSS sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.45u pre_layout=0
X16 n2 a_n VSS VSS sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.45u pre_layout=0
X17 n2 a_n VSS VSS sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.45u pre_layout=0
X18 p1 n2 IOVDD IOVDD sg13_hv_pmos ad=0.1425p pd=1.13u as=0.1425p ps=1.13u w=0.75u l=0.45u pre_layout=0
X19 p1 n2 IOVDD IOVDD sg13_hv_pmos ad=0.1425p pd=1.13u as=0.1425p ps=1.13u w=0.75u l=0.45u pre_layout=0
X20 n1 n1 p1 IOVDD sg13_hv_pmos ad=0.1425p pd=1.13u as=0.1425p ps=1.13u w=0.75u l=0.45u pre_layout=0
X21 n1 n1 p1 IOVDD sg13_hv_pmos ad=0.1425p pd=1.13u as=0.1425p ps=1.13u w=0.75u l=0.45u pre_layout=0
X22 p2 n1 IOVDD IOVDD sg13_hv_pmos ad=0.1425p pd=1.13u as=0.1425p ps=1.13u w=0.75u l=0.45u pre_layout=0
X23 p2 n1 IOVDD IOVDD sg13_hv_pmos ad=0.1425p pd=1.13u as=0.1425p ps=1.13u w=0.75u l=0.45u pre_layout=0
X24 n2 n2 p2 IOVDD sg13_hv_pmos ad=0.1425p pd=1.13u as=0.1425p ps=1.13u w=0.75u l=0.45u pre_layout=0
X25 n2 n2 p2 IOVDD sg13_hv_pmos ad=0.1425p pd=1.13u as=0.1425p ps=1.13u w=0.75u l=0.45u pre_layout=0
X26 X n1 IOVDD IOVDD sg13_hv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.45u pre_layout=0
X27 X n1 IOVDD IOVDD sg13_hv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.45u pre_layout=0
X28 X n1 VSS VSS sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.45u pre_layout=0
X29 X n1 VSS VSS sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.45u pre_layout=0
X30 X n1 VSS VSS sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.45u pre_layout=0
Cw0 n1 n2 2.7e-15
Cw1 n1 VSS 1.7e-15
Cw2 n2 VSS 1e-15
Cw3 A a_n 4e-15
Cw4 X VSS 0.5e-15
Cw5 IOVDD p1 0.25e-15
Cw6 IOVDD p2 0.25e-15
Cw7 a_n VDD 1.5e-15
.ends core
