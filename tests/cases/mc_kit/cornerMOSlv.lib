* corner library with one mismatch section and one without
.LIB mos_tt
  .include sg13g2_moslv_mod.lib
.ENDL mos_tt

.LIB mos_tt_mismatch
  .param sg13g2_lv_pmos_ctl = 1.9570
  .include sg13g2_moslv_mismatch.lib
  .include sg13g2_moslv_mod_mismatch.lib
.ENDL mos_tt_mismatch

.LIB mos_ss_mismatch
  .include sg13g2_moslv_mismatch.lib
  .include sg13g2_moslv_absent.lib
.ENDL mos_ss_mismatch

.LIB mos_ff_mismatch
  .include sg13g2_moslv_mismatch.lib
