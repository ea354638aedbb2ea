* stand-in for lsup_x1 whose x rises through 40 kohm and never falls
.subckt lsup_x1 A X VDD IOVDD VSS
cin A VSS 5f
rx X VSS 1t
bup IOVDD X i = (v(A) > 0.5 * v(VDD) ? 1 : 0) * (v(IOVDD) - v(X)) / 40k
.ends
