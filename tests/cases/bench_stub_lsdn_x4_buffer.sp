* x rises on a logistic curve of a centred at 0.8 v, a_n falls on one centred at 0.75 v, both of 40 mV slope
.subckt lsdn_x4 A X VDD IOVDD VSS
bx X VSS v = v(VDD) / (1 + exp(-(v(A) - 0.8) / 0.04))
ba a_n VSS v = v(VDD) / (1 + exp((v(A) - 0.75) / 0.04))
ra a_n VSS 1meg
.ends
