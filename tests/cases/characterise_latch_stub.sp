* stand-in for iso_latch_x1 whose every data edge is stored exactly when it crosses VDD/2 at least
* 10 kohm * 10 fF * ln 2 = 69.315 ps before ISO_N falls through VDD/2: while ISO_N is above VDD/2 the
* node s charges toward the level of A, below it s regenerates to the nearer rail, and X follows s
.subckt iso_latch_x1 A ISO_N X VDD IOVDD VSS
ca A VSS 2f
ciso ISO_N VSS 2f
rvdd VDD VSS 1meg
cs s VSS 10f
bopen VSS s i = (v(ISO_N) > 0.5 * v(VDD) ? 1 : 0) * ((v(A) > 0.5 * v(VDD) ? v(VDD) : 0) - v(s)) / 10k
bkeep VSS s i = (v(ISO_N) > 0.5 * v(VDD) ? 0 : 1) * ((v(s) > 0.5 * v(VDD) ? v(VDD) : 0) - v(s)) / 1k
bx VSS X i = ((v(s) > 0.5 * v(VDD) ? v(VDD) : 0) - v(X)) / 1k
.ends
.options chgtol=1e-22 trtol=1
