[[corner]]
name = "fight_cold"
temp = -40
params = {vddio = 3.6}
