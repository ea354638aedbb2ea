[[corner]]
name = "fight_cold"
process = "sf"
temp = -40
params = {vddio = 3.6}
