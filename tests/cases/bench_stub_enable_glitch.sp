* x = a & en while IOVDD is above 1 V, plus 0.25 V while VDD passes 0.4 to 0.6 V with IOVDD up,
* plus 0.1 V while IOVDD passes 1 to 2 V; 10 ns through 10 kohm and 1 pF, so that the steps do not ring
.subckt lsup_en_x1 A EN X VDD IOVDD VSS
bx xi VSS v = (v(EN) > 0.5 * v(IOVDD) && v(IOVDD) > 1 && v(VDD) > 0.5 && v(A) > 0.5 * v(VDD) ? v(IOVDD) : 0)
+ + (v(VDD) > 0.4 && v(VDD) < 0.6 && v(IOVDD) > 3 ? 0.25 : 0) + (v(IOVDD) > 1 && v(IOVDD) < 2 ? 0.1 : 0)
rx xi X 10k
cx X VSS 1p
rpad IOVDD VSS 360meg
.ends
