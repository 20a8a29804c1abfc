# sizes.toml    sizes of the emitter tests, in the form opahold size writes

[sizes]
ms_width_um       = 22.0
cboot_pf          = 4.50
cboot_side_um     = 54.8
mb_width_um       = 49.5
mch_width_um      = 11.7
sized_at          = "ss_hot"
