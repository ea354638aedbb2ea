* 36 nA from IOVDD at 3.6 V always, 50 nA from VDD while A is high
.subckt lsdn_x1 A X VDD IOVDD VSS
rpad IOVDD VSS 100meg
bcore VDD VSS i = 50n * (v(A) > 0.5 * v(IOVDD) ? 1 : 0)
rx X VSS 1k
.ends
