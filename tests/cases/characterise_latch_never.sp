* stand-in for iso_latch_x1 that never stores: X stays low whatever A and ISO_N do
.subckt iso_latch_x1 A ISO_N X VDD IOVDD VSS
ca A VSS 2f
ciso ISO_N VSS 2f
rvdd VDD VSS 1meg
rx X VSS 1k
.ends
