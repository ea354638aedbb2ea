* x follows a only while vdd is above 0.8 v; x rises through 2 kohm and falls through 1 kohm
.subckt lsup_x1 A X VDD IOVDD VSS
bx xi VSS v = v(IOVDD) * (v(VDD) > 0.8 ? 1 : 0) * (v(A) > 0.5 * v(VDD) ? 1 : 0)
bi VSS X i = (v(xi) - v(X)) * (v(xi) > v(X) ? 0.5m : 1m)
cx X VSS 100f
.ends
* lsup_en_x1: x follows a while en is high and vdd above 0.9 v; x rises through 1 kohm and falls through 3 kohm
.subckt lsup_en_x1 A EN X VDD IOVDD VSS
bx xi VSS v = v(IOVDD) * (v(VDD) > 0.9 ? 1 : 0) * (v(A) > 0.5 * v(VDD) ? 1 : 0) * (v(EN) > 0.5 * v(IOVDD) ? 1 : 0)
bi VSS X i = (v(xi) - v(X)) * (v(xi) > v(X) ? 1m : 1m / 3)
cx X VSS 100f
.ends
