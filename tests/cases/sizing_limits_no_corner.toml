kind = "cells"

[[spec]]
name = "lsup_x1_vmin"
max = 0.85
