* with iso_n high, x rises as a logistic of a about 0.5 v with a 40 mv scale, and the nand node
* falls as one about 0.56 v with a 50 mv scale; with iso_n low, x stays at ground
.subckt iso_lo_x1 A ISO_N X VDD IOVDD VSS
bnand x_n VSS v = v(VDD) - v(VDD) / (1 + exp(-(v(A) - 0.56) / 0.05))
bx X VSS v = (v(ISO_N) > 0.5 * v(VDD) ? 1 : 0) * v(VDD) / (1 + exp(-(v(A) - 0.5) / 0.04))
.ends
