.SUBCKT iso_lo_x1 A ISO_N X VDD IOVDD VSS
*.PININFO A:I ISO_N:I X:O VDD:B IOVDD:B VSS:B
* nand at VDD, the data device above the enable device
MNA X_N A N1 VSS sg13_lv_nmos w=0.53u l=0.13u ng=1
MNI N1 ISO_N VSS VSS sg13_lv_nmos w=0.53u l=0.13u ng=1
MPA X_N A VDD VDD sg13_lv_pmos w=0.68u l=0.13u ng=1
MPI X_N ISO_N VDD VDD sg13_lv_pmos w=0.68u l=0.13u ng=1
* output inverter at VDD
MNX X X_N VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=2
MPX X X_N VDD VDD sg13_lv_pmos w=2.2u l=0.13u ng=4
.ENDS
