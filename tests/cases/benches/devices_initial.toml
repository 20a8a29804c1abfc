# ----------------------------------------------------------------------------
# devices_initial.toml    device table that starts a latch in hold
# ----------------------------------------------------------------------------

cell  = "bootstrap_switch"
ports = ["VDD", "VSS", "CLK", "VIN", "VOUT"]

[initial]
X = 3.0
G = 0
