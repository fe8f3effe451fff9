* lv nmos card cut down to the oxide and overlap, round numbers
.model sg13g2_lv_nmos_psp psp103va             type          =  +1
+ level         =  103.60                      tr            =  27.0                        lap           =  3e-08
+ toxo          =  '2e-09*sg13g2_lv_nmos_toxo'                                              epsroxo       =  3.9
+ toxovo        =  '2e-09*sg13g2_lv_nmos_toxovo'
+ lov           =  '3e-08 -((1-pre_layout)*9e-09 )'                                         lovd          =  0.0

.model sg13g2_lv_pmos_psp psp103va             type          =  -1
+ toxo          =  '1.5e-09*sg13g2_lv_pmos_toxo'                                            epsroxo       =  3.9
+ lov           =  5e-08
