* stand-in for iso_latch_x1 whose X follows the storage node s through 10 ohm, and whose keeper restores a high s
* only above 0.7 of VDD. A rising A is stored when s charges past 0.7 of VDD before ISO_N falls, after
* 10 kohm * 10 fF * ln(1 / 0.3) = 120.40 ps, but X already passes half its swing after 69.315 ps. A falling
* A is stored, and moves X, once s falls below 0.7 of VDD, after 10 kohm * 10 fF * ln(1 / 0.7) = 35.667 ps.
.subckt iso_latch_x1 A ISO_N X VDD IOVDD VSS
ca A VSS 2f
ciso ISO_N VSS 2f
rvdd VDD VSS 1meg
cs s VSS 10f
bopen VSS s i = (v(ISO_N) > 0.5 * v(VDD) ? 1 : 0) * ((v(A) > 0.5 * v(VDD) ? v(VDD) : 0) - v(s)) / 10k
bkeep VSS s i = (v(ISO_N) > 0.5 * v(VDD) ? 0 : 1) * ((v(s) > 0.7 * v(VDD) ? v(VDD) : 0) - v(s)) / 1k
bx VSS X i = (v(s) - v(X)) / 10
.ends
.options chgtol=1e-22 trtol=1
