* an isolation that does not isolate: x follows a whatever iso_n does
.subckt iso_latch_x1 A ISO_N X VDD IOVDD VSS
bs s VSS v = v(VDD) / (1 + exp((v(A) - 0.56) / 0.05))
bx X VSS v = v(VDD) - v(s)
.ends
