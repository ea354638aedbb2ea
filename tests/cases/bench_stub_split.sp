* lsup_x1 never follows; lsup_en_x1 follows a while en is high and vdd above 0.7 v
.subckt lsup_x1 A X VDD IOVDD VSS
rx X VSS 1k
.ends
.subckt lsup_en_x1 A EN X VDD IOVDD VSS
bx xi VSS v = v(IOVDD) * (v(VDD) > 0.7 ? 1 : 0) * (v(A) > 0.5 * v(VDD) ? 1 : 0) * (v(EN) > 0.5 * v(IOVDD) ? 1 : 0)
rx xi X 1k
cx X VSS 100f
.ends
