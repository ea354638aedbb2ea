[[corner]
name = "fight_cold"
vdd = 1.08
