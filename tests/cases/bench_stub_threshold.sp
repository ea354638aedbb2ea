* x follows a only while vdd is above 0.8 v; x rises through 2 kohm and falls through 1 kohm
.subckt lsup_x1 A X VDD IOVDD VSS
bx xi VSS v = v(IOVDD) * (v(VDD) > 0.8 ? 1 : 0) * (v(A) > 0.5 * v(VDD) ? 1 : 0)
bi VSS X i = (v(xi) - v(X)) * (v(xi) > v(X) ? 0.5m : 1m)
cx X VSS 100f
.ends
