.SUBCKT fill_pitch VDD IOVDD VSS
*.PININFO VDD:B IOVDD:B VSS:B
.ENDS
