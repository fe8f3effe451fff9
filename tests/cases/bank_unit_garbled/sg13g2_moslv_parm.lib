* lv nmos oxide thickness cut short in the middle of its expression
.model sg13g2_lv_nmos_psp psp103va             type          =  +1
+ level         =  103.60                      tr            =  27.0                        lap           =  3e-08
+ toxo          =  '2e-09*('                                                                epsroxo       =  3.9
+ lov           =  '3e-08 -((1-pre_layout)*9e-09 )'                                         lovd          =  0.0
