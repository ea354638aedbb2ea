* with iso_n low and a between the rails, x sits 101 mv below ground and 100.5 nA flows back into vdd
.subckt iso_lo_x1 A ISO_N X VDD IOVDD VSS
bx X VSS v = v(ISO_N) > 0.5 * v(VDD) ? v(A) : -0.101
bcore VSS VDD i = v(A) < 0.1 * v(VDD) ? 0 : (v(A) > 0.9 * v(VDD) ? 0 : 100.5n)
.ends
