* 36 nA from IOVDD at 3.6 V always, 50 nA from VDD while A is high
.subckt lsup_x1 A X VDD IOVDD VSS
rpad IOVDD VSS 100meg
bcore VDD VSS i = 50n * (v(A) > 0.5 * v(VDD) ? 1 : 0)
rx X VSS 1k
.ends
* lsup_en_x1: 10 nA from IOVDD at 3.6 V always, 70 nA more while A is high and EN low
.subckt lsup_en_x1 A EN X VDD IOVDD VSS
rpad IOVDD VSS 360meg
bpad IOVDD VSS i = 70n * (v(A) > 0.5 * v(VDD) && v(EN) < 0.5 * v(IOVDD) ? 1 : 0)
rx X VSS 1k
.ends
