* stand-in for lsup_x1: once a crosses vdd/2, x charges from iovdd through 40 kohm or discharges to vss through 20 kohm
.subckt lsup_x1 A X VDD IOVDD VSS
cin A VSS 5f
rvdd VDD VSS 1meg
riovdd IOVDD VSS 1meg
bup IOVDD X i = (v(A) > 0.5 * v(VDD) ? 1 : 0) * (v(IOVDD) - v(X)) / 40k
bdown X VSS i = (v(A) > 0.5 * v(VDD) ? 0 : 1) * v(X) / 20k
.ends
