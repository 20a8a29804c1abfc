# tiny_cell.toml    the isolbox of tiny_cell
cell   = "tiny_cell"
layout = "layout.gds"
sha256 = "SHA256"

[[isolbox]]
name         = "DW"
well         = "W"
ring         = "VDD"
substrate    = "VSS"
area_um2     = 64.0
perimeter_um = 32.0
