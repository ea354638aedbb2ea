* lsup_x4: x follows a while vdd is above 0.75 v; x rises through 200 ohm and falls through 100 ohm
.subckt lsup_x4 A X VDD IOVDD VSS
bx xi VSS v = v(IOVDD) * (v(VDD) > 0.75 ? 1 : 0) * (v(A) > 0.5 * v(VDD) ? 1 : 0)
bi VSS X i = (v(xi) - v(X)) * (v(xi) > v(X) ? 5m : 10m)
.ends
