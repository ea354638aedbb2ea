* cut-down model card in the kit's layout, numbers chosen for the tests
.model sg13g2_hv_nmos_psp psp103va             type          =  +1
+ level         =  103.60                      tr            =  27.0
+ toxo          =  '8.0e-09*sg13g2_hv_nmos_toxo'                                         epsroxo       =  4.0
+ toxovo        =  '8.0e-09*sg13g2_hv_nmos_toxovo'
+ lov           =  '5.0e-08 -((1-pre_layout)*1e-08 )'                                      lovd          =  0.0

.model sg13g2_hv_nmos_psp_rf pspnqs103va       type          =  +1
+ toxo          =  '1.0e-09*sg13g2_hv_nmos_toxo'                                         epsroxo       =  3.9
+ toxovo        =  '1.0e-09*sg13g2_hv_nmos_toxovo'
+ lov           =  1.0e-08

.model sg13g2_hv_pmos_psp psp103va             type          =  -1
+ toxo          =  '7.0e-09*sg13g2_hv_pmos_toxo'                                         epsroxo       =  3.9
+ lov           =  3.0e-08
