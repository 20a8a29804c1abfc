# garbled.toml    sizes cut off inside a table header

[sizes
ms_width_um = 22.0
