* x never leaves the low rail
.subckt lsup_x1 A X VDD IOVDD VSS
rx X VSS 1k
.ends
.subckt lsup_en_x1 A EN X VDD IOVDD VSS
rx X VSS 1k
.ends
