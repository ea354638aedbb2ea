* stand-in for fill_pitch as Magic extracts it: rail capacitance and no junction
.subckt fill_pitch VDD IOVDD VSS
c1 IOVDD VSS 9f
c2 VDD VSS 5f
.ends
