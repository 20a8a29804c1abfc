# text_width.toml    sizes with the width of MS given as text

[sizes]
ms_width_um       = "22"
cboot_side_um     = 54.8
mb_width_um       = 49.5
mch_width_um      = 11.7
