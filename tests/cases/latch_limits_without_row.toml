kind = "cells"
kit = "ihp-sg13g2"

[[spec]]
name = "iso_lo_x1_float_iddq"
figure = "isolation.iso_lo_x1_float_iddq_na"
max = 100
unit = "nA"
