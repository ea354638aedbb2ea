.SUBCKT lsup_en_x1 A EN X VDD IOVDD VSS
*.PININFO A:I EN:I X:O VDD:B IOVDD:B VSS:B
* input inverter at VDD
MN0 A_N A VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=2
MP0 A_N A VDD VDD sg13_lv_pmos w=2.2u l=0.13u ng=4
* pull-downs, each on a foot that EN switches, against cross-coupled pull-ups, each limited by a diode-connected device
MN1 N1 A FOOT1 VSS sg13_hv_nmos w=6u l=0.45u ng=6
MNE1 FOOT1 EN VSS VSS sg13_hv_nmos w=5u l=0.45u ng=5
MN2 N2 A_N FOOT2 VSS sg13_hv_nmos w=6u l=0.45u ng=6
MNE2 FOOT2 EN VSS VSS sg13_hv_nmos w=5u l=0.45u ng=5
MP1 P1 N2 IOVDD IOVDD sg13_hv_pmos w=1.5u l=0.45u ng=2
MD1 N1 N1 P1 IOVDD sg13_hv_pmos w=1.5u l=0.45u ng=2
MP2 P2 N1 IOVDD IOVDD sg13_hv_pmos w=1.5u l=0.45u ng=2
MD2 N2 N2 P2 IOVDD sg13_hv_pmos w=1.5u l=0.45u ng=2
* hold: with EN low, N2 is pulled low and N1 stays high
MNH N2 EN_N VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
* enable inverter at IOVDD
MNI EN_N EN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
MPI EN_N EN IOVDD IOVDD sg13_hv_pmos w=2.25u l=0.45u ng=3
* output NOR of N1 and EN_N at IOVDD, N1 at the top of each series pull-up
MNX X N1 VSS VSS sg13_hv_nmos w=3u l=0.45u ng=3
MNG X EN_N VSS VSS sg13_hv_nmos w=3u l=0.45u ng=3
MPX1 S1 N1 IOVDD IOVDD sg13_hv_pmos w=0.8u l=0.45u ng=1
MPG1 X EN_N S1 IOVDD sg13_hv_pmos w=0.8u l=0.45u ng=1
MPX2 S2 N1 IOVDD IOVDD sg13_hv_pmos w=0.8u l=0.45u ng=1
MPG2 X EN_N S2 IOVDD sg13_hv_pmos w=0.8u l=0.45u ng=1
MPX3 S3 N1 IOVDD IOVDD sg13_hv_pmos w=0.8u l=0.45u ng=1
MPG3 X EN_N S3 IOVDD sg13_hv_pmos w=0.8u l=0.45u ng=1
.ENDS
