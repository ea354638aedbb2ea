.SUBCKT iso_hi_x1 A ISO X VDD IOVDD VSS
*.PININFO A:I ISO:I X:O VDD:B IOVDD:B VSS:B
* nor at VDD, the enable device above the data device
MPI N1 ISO VDD VDD sg13_lv_pmos w=0.68u l=0.13u ng=1
MPA X_N A N1 VDD sg13_lv_pmos w=0.68u l=0.13u ng=1
MNA X_N A VSS VSS sg13_lv_nmos w=0.46u l=0.13u ng=1
MNI X_N ISO VSS VSS sg13_lv_nmos w=0.46u l=0.13u ng=1
* output inverter at VDD
MNX X X_N VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
MPX X X_N VDD VDD sg13_lv_pmos w=1.1u l=0.13u ng=2
.ENDS
