* with iso high, x sits 30 mv below vdd, and vdd draws 60 nA with a between the rails, 15 nA with a
* at ground and 35 nA with a at vdd; with iso low, x follows a
.subckt iso_hi_x1 A ISO X VDD IOVDD VSS
bx X VSS v = v(ISO) > 0.5 * v(VDD) ? v(VDD) - 0.03 : (v(A) > 0.5 * v(VDD) ? v(VDD) : 0)
bcore VDD VSS i = v(A) < 0.1 * v(VDD) ? 15n : (v(A) > 0.9 * v(VDD) ? 35n : 60n)
.ends
