# missing_input.toml    a figure short of an input of its formula
[[figure]]
id           = "missing_input"
note         = "ADC sampling circuit system design: the bootstrap switch (advanced IC design masterclass)"
section      = "5.2 Five deep pits I fell into and the lessons learned"
quantity     = "drop of the ESD leakage across the switch Ron"
printed      = 10e-6
printed_text = "10μV"
unit         = "V"
inputs       = { current_a = 100e-9 }
formula      = "ohm_drop_v"
