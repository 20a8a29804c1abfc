# wells_cell.toml    one isolbox on the ports of wells_cell
cell   = "wells_cell"
layout = "layout.gds"
sha256 = "SHA256"

[[isolbox]]
name         = "D1"
well         = "W"
ring         = "R"
substrate    = "S"
area_um2     = 224.0
perimeter_um = 60.0
