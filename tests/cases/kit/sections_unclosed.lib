* sections_unclosed.lib    corner library whose mos_ss section has no .ENDL
.LIB mos_tt
.include sg13g2_moshv_mod.lib
.ENDL mos_tt

.LIB mos_ss
.include sg13g2_moshv_mod.lib
