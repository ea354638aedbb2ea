[typ.sg13_lv_nmos
w_um = 0.8
kp_ua_v2 == 123.4
