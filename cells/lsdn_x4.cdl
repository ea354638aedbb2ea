.SUBCKT lsdn_x4 A X VDD IOVDD VSS
*.PININFO A:I X:O VDD:B IOVDD:B VSS:B
* receiving inverter at VDD, thick oxide for the IOVDD input, four times lsdn_x1's
MN0 A_N A VSS VSS sg13_hv_nmos w=1.6u l=0.45u ng=4
MP0 A_N A VDD VDD sg13_hv_pmos w=15.04u l=0.45u ng=32
* output inverter at VDD, four times lsdn_x1's
MN1 X A_N VSS VSS sg13_lv_nmos w=6.4u l=0.13u ng=8
MP1 X A_N VDD VDD sg13_lv_pmos w=8.84u l=0.13u ng=13
.ENDS
