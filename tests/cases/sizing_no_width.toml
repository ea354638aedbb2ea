[MN1]
model = "sg13_hv_nmos"
l_um = 0.45
fingers = 2
