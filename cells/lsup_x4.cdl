.SUBCKT lsup_x4 A X VDD IOVDD VSS
*.PININFO A:I X:O VDD:B IOVDD:B VSS:B
* input inverter at VDD
MN0 A_N A VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=2
MP0 A_N A VDD VDD sg13_lv_pmos w=2.2u l=0.13u ng=4
* pull-downs against cross-coupled pull-ups, each limited by a diode-connected device
MN1 N1 A VSS VSS sg13_hv_nmos w=6u l=0.45u ng=6
MN2 N2 A_N VSS VSS sg13_hv_nmos w=6u l=0.45u ng=6
MP1 P1 N2 IOVDD IOVDD sg13_hv_pmos w=1.5u l=0.45u ng=2
MD1 N1 N1 P1 IOVDD sg13_hv_pmos w=1.5u l=0.45u ng=2
MP2 P2 N1 IOVDD IOVDD sg13_hv_pmos w=1.5u l=0.45u ng=2
MD2 N2 N2 P2 IOVDD sg13_hv_pmos w=1.5u l=0.45u ng=2
* tapered buffer at IOVDD: lsup_x1's output inverter, the middle stage and the last stage
MNX B1 N1 VSS VSS sg13_hv_nmos w=3u l=0.45u ng=3
MPX B1 N1 IOVDD IOVDD sg13_hv_pmos w=2u l=0.45u ng=2
MNB B2 B1 VSS VSS sg13_hv_nmos w=7u l=0.45u ng=7
MPB B2 B1 IOVDD IOVDD sg13_hv_pmos w=9u l=0.45u ng=9
MNO X B2 VSS VSS sg13_hv_nmos w=14u l=0.45u ng=14
MPO X B2 IOVDD IOVDD sg13_hv_pmos w=36u l=0.45u ng=36
.ENDS
