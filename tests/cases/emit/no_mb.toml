# no_mb.toml    sizes without the width of MB

[sizes]
ms_width_um       = 22.0
cboot_side_um     = 54.8
mch_width_um      = 11.7
