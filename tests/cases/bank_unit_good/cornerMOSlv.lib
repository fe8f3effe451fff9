* two corners with round numbers for a hand-worked charge
.LIB mos_tt
  .param sg13g2_lv_nmos_vfbo   = 1.0
  .param sg13g2_lv_nmos_toxo   = 1.0000
  .include sg13g2_moslv_mod.lib
.ENDL mos_tt

.LIB mos_ss
  .param sg13g2_lv_nmos_vfbo   = 1.0
  .param sg13g2_lv_nmos_toxo   = 1.0400
  .include sg13g2_moslv_mod.lib
.ENDL mos_ss
