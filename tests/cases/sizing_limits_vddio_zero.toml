[[corner]]
name = "fight_cold"
process = "sf"
temp = -40
vdd = 1.08
params = {vddio = 0.0}
