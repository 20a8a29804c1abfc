# garbled.toml    candidate cut off inside a device entry

cell  = "bootstrap_switch"
ports = ["VDD", "VSS", "CLK", "VIN", "VOUT"]

[[device]]
name  = "MS"
model = "sg13_hv_nmos"
pins  = ["VOUT", "G", "VIN",
