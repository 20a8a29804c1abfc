# ----------------------------------------------------------------------------
# devices.toml    device table without an initial state
# ----------------------------------------------------------------------------

cell  = "bootstrap_switch"
ports = ["VDD", "VSS", "CLK", "VIN", "VOUT"]
