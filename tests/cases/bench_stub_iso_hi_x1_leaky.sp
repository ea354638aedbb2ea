* with iso high and a between the rails, x sits 101 mv below vdd and 100.5 nA flows back into vdd
.subckt iso_hi_x1 A ISO X VDD IOVDD VSS
bx X VSS v = v(ISO) > 0.5 * v(VDD) ? v(VDD) - 0.101 : v(A)
bcore VSS VDD i = v(A) < 0.1 * v(VDD) ? 0 : (v(A) > 0.9 * v(VDD) ? 0 : 100.5n)
.ends
