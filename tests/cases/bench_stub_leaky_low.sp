* 36 nA from IOVDD at 3.6 V always, 50 nA from VDD while A is low
.subckt lsup_x1 A X VDD IOVDD VSS
rpad IOVDD VSS 100meg
bcore VDD VSS i = 50n * (v(A) > 0.5 * v(VDD) ? 0 : 1)
rx X VSS 1k
.ends
* lsup_en_x1: 10 nA from IOVDD at 3.6 V always, 25 nA from VDD while A is low and EN high
.subckt lsup_en_x1 A EN X VDD IOVDD VSS
rpad IOVDD VSS 360meg
bcore VDD VSS i = 25n * (v(A) < 0.5 * v(VDD) && v(EN) > 0.5 * v(IOVDD) ? 1 : 0)
rx X VSS 1k
.ends
