* x = a & en at IOVDD through 1 kohm, with a counted high only while vdd is up; 10 nA from IOVDD at 3.6 V
.subckt lsup_en_x1 A EN X VDD IOVDD VSS
bx xi VSS v = v(IOVDD) * (v(VDD) > 0.5 && v(A) > 0.5 * v(VDD) ? 1 : 0) * (v(EN) > 0.5 * v(IOVDD) ? 1 : 0)
rx xi X 1k
rpad IOVDD VSS 360meg
.ends
