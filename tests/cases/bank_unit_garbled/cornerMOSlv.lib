* mos_ss has a letter o in its oxide factor
.LIB mos_tt
  .param sg13g2_lv_nmos_toxo   = 1.0000
.ENDL mos_tt

.LIB mos_ss
  .param sg13g2_lv_nmos_toxo   = 1.O400
.ENDL mos_ss
