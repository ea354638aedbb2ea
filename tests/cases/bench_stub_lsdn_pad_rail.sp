* 90 nA from IOVDD into VDD and 20 nA from VDD to VSS, in both states
.subckt lsdn_x1 A X VDD IOVDD VSS
bpad IOVDD VDD i = 90n
bcore VDD VSS i = 20n
rx X VSS 1k
.ends
