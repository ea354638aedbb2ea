* lsup_x1 follows a while vdd is above 0.8 v; lsup_en_x1 follows a only while en is low
.subckt lsup_x1 A X VDD IOVDD VSS
bx xi VSS v = v(IOVDD) * (v(VDD) > 0.8 ? 1 : 0) * (v(A) > 0.5 * v(VDD) ? 1 : 0)
rx xi X 1k
cx X VSS 100f
.ends
.subckt lsup_en_x1 A EN X VDD IOVDD VSS
bx xi VSS v = v(IOVDD) * (v(A) > 0.5 * v(VDD) ? 1 : 0) * (v(EN) < 0.5 * v(IOVDD) ? 1 : 0)
rx xi X 1k
cx X VSS 100f
.ends
