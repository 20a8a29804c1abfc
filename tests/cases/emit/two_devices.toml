# two_devices.toml    device table of the emitter tests

cell  = "bootstrap_switch"
ports = ["VDD", "VSS", "CLK", "VIN", "VOUT"]

[[device]]
name  = "MS"
model = "sg13_hv_nmos"
pins  = ["VOUT", "CLK", "VIN", "VSS"]
w     = 4.0
l     = 0.6
ng    = 1

[[device]]
name  = "CS"
model = "cap_cmim"
pins  = ["VOUT", "VSS"]
w     = 10.0
l     = 10.0
