.SUBCKT iso_latch_x1 A ISO_N X VDD IOVDD VSS
*.PININFO A:I ISO_N:I X:O VDD:B IOVDD:B VSS:B
* input clocked inverter, A on the devices next to the rails
MNA N1 A VSS VSS sg13_lv_nmos w=0.51u l=0.13u ng=1
MNE S ISO_N N1 VSS sg13_lv_nmos w=0.51u l=0.13u ng=1
MPA P1 A VDD VDD sg13_lv_pmos w=0.68u l=0.13u ng=1
MPE S ISO P1 VDD sg13_lv_pmos w=0.68u l=0.13u ng=1
* keeper, a clocked inverter that closes the loop while ISO_N is low
MNK N2 S_N VSS VSS sg13_lv_nmos w=0.4u l=0.2u ng=1
MNH S ISO N2 VSS sg13_lv_nmos w=0.4u l=0.2u ng=1
MPK P2 S_N VDD VDD sg13_lv_pmos w=0.4u l=0.2u ng=1
MPH S ISO_N P2 VDD sg13_lv_pmos w=0.4u l=0.2u ng=1
* loop inverter
MNL S_N S VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
MPL S_N S VDD VDD sg13_lv_pmos w=0.55u l=0.13u ng=1
* isolation enable inverter
MNI ISO ISO_N VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
MPI ISO ISO_N VDD VDD sg13_lv_pmos w=1.1u l=0.13u ng=2
* output inverter
MNX X S VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
MPX X S VDD VDD sg13_lv_pmos w=1.1u l=0.13u ng=2
.ENDS
