[[corner]]
name = "fight_cold"
vdd = 1.08
params = {vddio = -3.6}
