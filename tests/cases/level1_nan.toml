[typ.sg13_lv_nmos]
w_um = 0.8
l_um = 0.13
kp_ua_v2 = 123.4
vt0_v = 0.345
gamma_v_half = nan
phi2_v = 0.85
lambda_v = 0.12
