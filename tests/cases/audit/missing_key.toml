# missing_key.toml    a figure without its unit
[[figure]]
id           = "missing_unit"
note         = "ADC sampling circuit system design: the bootstrap switch (advanced IC design masterclass)"
section      = "5.2 Five deep pits I fell into and the lessons learned"
quantity     = "drop of the ESD leakage across the switch Ron"
printed      = 10e-6
printed_text = "10μV"
inputs       = { current_a = 100e-9, resistance_ohm = 100.0 }
formula      = "ohm_drop_v"
