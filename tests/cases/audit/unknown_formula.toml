# unknown_formula.toml    a figure naming a formula the audit lacks
[[figure]]
id           = "unknown_formula"
note         = "ADC sampling circuit system design: the bootstrap switch (advanced IC design masterclass)"
section      = "5.2 Five deep pits I fell into and the lessons learned"
quantity     = "drop of the ESD leakage across the switch Ron"
printed      = 10e-6
printed_text = "10μV"
unit         = "V"
inputs       = { current_a = 100e-9, resistance_ohm = 100.0 }
formula      = "leakage_drop_v"
