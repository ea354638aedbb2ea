[typ.sg13_lv_nmos]
w_um = 0.8
l_um = 0.13
kp_ua_v2 = 123.4
vt0_v = 0.345
gamma_v_half = 0.21
phi2_v = 0.85
lambda_v = 0.12

[typ.sg13_lv_pmos]
w_um = 1.6
l_um = 0.13
kp_ua_v2 = 41.2
vt0_v = 0.362
gamma_v_half = 0.24
phi2_v = 0.82
lambda_v = 0.15

[typ.sg13_hv_nmos]
w_um = 1.2
l_um = 0.45
kp_ua_v2 = 86.5
vt0_v = 0.598
gamma_v_half = 0.43
phi2_v = 0.88
lambda_v = 0.045

[typ.sg13_hv_pmos]
w_um = 2.4
l_um = 0.4
kp_ua_v2 = 24.8
vt0_v = 0.651
gamma_v_half = 0.52
phi2_v = 0.84
lambda_v = 0.06
