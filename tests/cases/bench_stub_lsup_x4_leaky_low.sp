* lsup_x4: 40 nA from VDD at 1.08 V always, 120 nA from IOVDD while A is low
.subckt lsup_x4 A X VDD IOVDD VSS
rcore VDD VSS 27meg
bpad IOVDD VSS i = 120n * (v(A) < 0.5 * v(VDD) ? 1 : 0)
rx X VSS 1k
.ends
