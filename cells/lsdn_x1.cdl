.SUBCKT lsdn_x1 A X VDD IOVDD VSS
*.PININFO A:I X:O VDD:B IOVDD:B VSS:B
* receiving inverter at VDD, thick oxide for the IOVDD input
MN0 A_N A VSS VSS sg13_hv_nmos w=0.4u l=0.45u ng=1
MP0 A_N A VDD VDD sg13_hv_pmos w=3.76u l=0.45u ng=8
* output inverter at VDD
MN1 X A_N VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=2
MP1 X A_N VDD VDD sg13_lv_pmos w=2.2u l=0.13u ng=4
.ENDS
