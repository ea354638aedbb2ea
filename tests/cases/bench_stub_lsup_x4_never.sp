* lsup_x4: x never leaves the low rail
.subckt lsup_x4 A X VDD IOVDD VSS
rx X VSS 1k
.ends
