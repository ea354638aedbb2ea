* wells without junctions, so that only the stub cell draws current
.subckt lsup_x1_wells VDD IOVDD VSS
.ends
.subckt fill_pitch_wells VDD IOVDD VSS
.ends
.subckt iso_lo_x1_wells VDD IOVDD VSS
.ends

.subckt lsdn_x1_wells VDD IOVDD VSS
.ends

.subckt lsdn_x4_wells VDD IOVDD VSS
.ends

.subckt lsup_en_x1_wells VDD IOVDD VSS
.ends

.subckt iso_hi_x1_wells VDD IOVDD VSS
.ends

.subckt iso_latch_x1_wells VDD IOVDD VSS
.ends

.subckt lsup_x4_wells VDD IOVDD VSS
.ends
