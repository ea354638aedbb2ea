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

[slow.sg13_lv_nmos]
w_um = 0.8
l_um = 0.13
kp_ua_v2 = 104.9
vt0_v = 0.373
gamma_v_half = 0.21
phi2_v = 0.85
lambda_v = 0.12

[slow.sg13_lv_pmos]
w_um = 1.6
l_um = 0.13
kp_ua_v2 = 35.0
vt0_v = 0.391
gamma_v_half = 0.24
phi2_v = 0.82
lambda_v = 0.15

[slow.sg13_hv_nmos]
w_um = 1.2
l_um = 0.45
kp_ua_v2 = 73.5
vt0_v = 0.646
gamma_v_half = 0.43
phi2_v = 0.88
lambda_v = 0.045

[slow.sg13_hv_pmos]
w_um = 2.4
l_um = 0.4
kp_ua_v2 = 21.1
vt0_v = 0.703
gamma_v_half = 0.52
phi2_v = 0.84
lambda_v = 0.06

[fast.sg13_lv_nmos]
w_um = 0.8
l_um = 0.13
kp_ua_v2 = 145.6
vt0_v = 0.317
gamma_v_half = 0.21
phi2_v = 0.85
lambda_v = 0.12

[fast.sg13_lv_pmos]
w_um = 1.6
l_um = 0.13
kp_ua_v2 = 48.6
vt0_v = 0.333
gamma_v_half = 0.24
phi2_v = 0.82
lambda_v = 0.15

[fast.sg13_hv_nmos]
w_um = 1.2
l_um = 0.45
kp_ua_v2 = 102.1
vt0_v = 0.550
gamma_v_half = 0.43
phi2_v = 0.88
lambda_v = 0.045

[fast.sg13_hv_pmos]
w_um = 2.4
l_um = 0.4
kp_ua_v2 = 29.3
vt0_v = 0.599
gamma_v_half = 0.52
phi2_v = 0.84
lambda_v = 0.06

[fight_cold.sg13_lv_nmos]
w_um = 0.8
l_um = 0.13
kp_ua_v2 = 113.5
vt0_v = 0.366
gamma_v_half = 0.21
phi2_v = 0.85
lambda_v = 0.12

[fight_cold.sg13_lv_pmos]
w_um = 1.6
l_um = 0.13
kp_ua_v2 = 37.9
vt0_v = 0.384
gamma_v_half = 0.24
phi2_v = 0.82
lambda_v = 0.15

[fight_cold.sg13_hv_nmos]
w_um = 1.2
l_um = 0.45
kp_ua_v2 = 79.6
vt0_v = 0.634
gamma_v_half = 0.43
phi2_v = 0.88
lambda_v = 0.045

[fight_cold.sg13_hv_pmos]
w_um = 2.4
l_um = 0.4
kp_ua_v2 = 22.8
vt0_v = 0.690
gamma_v_half = 0.52
phi2_v = 0.84
lambda_v = 0.06

[fight_hot.sg13_lv_nmos]
w_um = 0.8
l_um = 0.13
kp_ua_v2 = 96.3
vt0_v = 0.352
gamma_v_half = 0.21
phi2_v = 0.85
lambda_v = 0.12

[fight_hot.sg13_lv_pmos]
w_um = 1.6
l_um = 0.13
kp_ua_v2 = 32.1
vt0_v = 0.369
gamma_v_half = 0.24
phi2_v = 0.82
lambda_v = 0.15

[fight_hot.sg13_hv_nmos]
w_um = 1.2
l_um = 0.45
kp_ua_v2 = 67.5
vt0_v = 0.610
gamma_v_half = 0.43
phi2_v = 0.88
lambda_v = 0.045

[fight_hot.sg13_hv_pmos]
w_um = 2.4
l_um = 0.4
kp_ua_v2 = 19.3
vt0_v = 0.664
gamma_v_half = 0.52
phi2_v = 0.84
lambda_v = 0.06
