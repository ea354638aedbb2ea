* x never leaves the low rail
.subckt lsup_x1 A X VDD IOVDD VSS
rx X VSS 1k
.ends
