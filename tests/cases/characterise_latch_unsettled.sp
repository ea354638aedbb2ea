* stand-in for iso_latch_x1 whose X settles nowhere near a rail: it stores like the exact stub, but X
* only moves between 40 % and 60 % of VDD
.subckt iso_latch_x1 A ISO_N X VDD IOVDD VSS
ca A VSS 2f
ciso ISO_N VSS 2f
rvdd VDD VSS 1meg
cs s VSS 10f
bopen VSS s i = (v(ISO_N) > 0.5 * v(VDD) ? 1 : 0) * ((v(A) > 0.5 * v(VDD) ? v(VDD) : 0) - v(s)) / 10k
bkeep VSS s i = (v(ISO_N) > 0.5 * v(VDD) ? 0 : 1) * ((v(s) > 0.5 * v(VDD) ? v(VDD) : 0) - v(s)) / 1k
bx VSS X i = ((v(s) > 0.5 * v(VDD) ? 0.6 : 0.4) * v(VDD) - v(X)) / 1k
.ends
