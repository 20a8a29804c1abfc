# isolboxes.toml    two drawn isolboxes for the wells step
cell   = "bootstrap_switch"
layout = "layout.gds"
sha256 = "SHA256"

[[isolbox]]
name         = "DIS"
well         = "BW"
ring         = "VDD"
substrate    = "VSS"
area_um2     = 224.0
perimeter_um = 60.0

[[isolbox]]
name         = "DIB"
well         = "CB"
ring         = "VDD"
substrate    = "VSS"
area_um2     = 320.0
perimeter_um = 72.0
