* with iso_n low, x sits at 20 mv, and vdd draws 40 nA with a between the rails, 10 nA with a
* at ground and 25 nA with a at vdd; with iso_n high, x follows a
.subckt iso_lo_x1 A ISO_N X VDD IOVDD VSS
bx X VSS v = v(ISO_N) > 0.5 * v(VDD) ? (v(A) > 0.5 * v(VDD) ? v(VDD) : 0) : 0.02
bcore VDD VSS i = v(A) < 0.1 * v(VDD) ? 10n : (v(A) > 0.9 * v(VDD) ? 25n : 40n)
.ends
