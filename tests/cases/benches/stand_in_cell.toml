# stand_in_cell.toml    the isolbox of the stand-in cell
cell   = "bootstrap_switch"
layout = "layout.gds"
sha256 = "SHA256"

[[isolbox]]
name         = "DW"
well         = "W"
ring         = "VDD"
substrate    = "VSS"
area_um2     = 64.0
perimeter_um = 32.0
