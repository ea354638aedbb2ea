* a latch without a keeper: while iso_n is low, s leaks towards a through 50 Mohm into 1 pF,
* and x is vdd less s
.subckt iso_latch_x1 A ISO_N X VDD IOVDD VSS
bload s VSS i = v(ISO_N) > 0.5 * v(VDD) ? (v(s) - v(VDD) / (1 + exp((v(A) - 0.56) / 0.05))) * 10m : 0
cs s VSS 1p
rs s A 50meg
bx X VSS v = v(VDD) - v(s)
.ends
