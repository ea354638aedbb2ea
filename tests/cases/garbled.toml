kit = "ihp-sg13g2"

[frame
width = 80.0
height = 11.34
