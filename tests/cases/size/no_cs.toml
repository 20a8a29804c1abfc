# no_cs.toml    a specification without the sampling capacitor
limits = "signoff/bootstrap_switch.limits.toml"

[sampler]
sample_rate_hz = 10e6
input_hz       = 4.84375e6
vin_min_v      = 0.1
vin_max_v      = 3.2
bits           = 12

[budget]
tracking_weight   = 1.0
hold_edge_weight  = 1.0
noise_share       = 0.5
gate_rise_s       = 2e-9
settle_error_lsb  = 0.25
refill_fraction   = 0.3
gate_node_other_f = 60e-15
