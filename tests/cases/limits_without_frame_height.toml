kind = "cells"
kit = "ihp-sg13g2"

[[spec]]
name = "pitch_width"
figure = "fill_pitch.width_um"
min = 80
max = 80
unit = "um"
