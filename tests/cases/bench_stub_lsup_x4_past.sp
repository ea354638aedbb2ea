* lsup_x4: x follows a through 600 ohm, so that on 15 pf it passes 90 % of its swing 20.7 ns after the edge
.subckt lsup_x4 A X VDD IOVDD VSS
bx xi VSS v = v(IOVDD) * (v(A) > 0.5 * v(VDD) ? 1 : 0)
rx xi X 600
.ends
