* x rises on a logistic curve of a centred at 0.9 v, a_n falls on one centred at 0.85 v, both of 50 mV slope
.subckt lsdn_x1 A X VDD IOVDD VSS
bx X VSS v = v(VDD) / (1 + exp(-(v(A) - 0.9) / 0.05))
ba a_n VSS v = v(VDD) / (1 + exp((v(A) - 0.85) / 0.05))
ra a_n VSS 1meg
.ends
