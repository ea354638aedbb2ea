* x and a_n never leave the low rail
.subckt lsdn_x1 A X VDD IOVDD VSS
rx X VSS 1k
ra a_n VSS 1k
.ends
