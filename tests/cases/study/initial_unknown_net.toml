# initial_unknown_net.toml    initial state on a net the cell does not have

cell  = "bootstrap_switch"
ports = ["VDD", "VSS", "CLK", "VIN", "VOUT"]

[initial]
XQ = 3.0
G = 0.0

[[device]]
name  = "MS"
model = "sg13_hv_nmos"
pins  = ["VOUT", "G", "VIN", "BW"]
w     = 12.0
l     = 0.6
ng    = 2

[[device]]
name  = "MX"
model = "sg13_hv_nmos"
pins  = ["X", "G", "CB", "CB"]
w     = 0.5
l     = 1.0
ng    = 1

[[device]]
name  = "DIS"
model = "isolbox"
pins  = ["BW", "VIN", "VSS"]
w     = 14.0
l     = 16.0

[[device]]
name  = "DIB"
model = "isolbox"
pins  = ["CB", "CT", "VSS"]
w     = 16.0
l     = 20.0
