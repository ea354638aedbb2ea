* stand-in for iso_latch_x1 from the kit's thin-oxide devices: a clocked inverter with A on its outer devices
* drives the storage node s, q closes the loop through a clocked inverter while ISO_N is low, and X buffers s
.subckt iso_latch_x1 A ISO_N X VDD IOVDD VSS
xmne iso_b ISO_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xmpe iso_b ISO_N VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmpa pa A VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
xmpi s iso_b pa VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
xmni s ISO_N na VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmna na A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmnq q s VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xmpq q s VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmpf pf q VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xmpg s ISO_N pf VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xmng s iso_b nf VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xmnf nf q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xmnx X s VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
xmpx X s VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=2
.ends
