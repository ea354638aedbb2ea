[MN1
model = "sg13_hv_nmos"
w_um = 2.0
