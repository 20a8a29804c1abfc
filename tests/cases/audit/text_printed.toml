# text_printed.toml    a figure with its printed value as text
[[figure]]
id           = "text_printed"
note         = "ADC sampling circuit system design: the bootstrap switch (advanced IC design masterclass)"
section      = "5.2 Five deep pits I fell into and the lessons learned"
quantity     = "drop of the ESD leakage across the switch Ron"
printed      = "10uV"
printed_text = "10μV"
unit         = "V"
inputs       = { current_a = 100e-9, resistance_ohm = 100.0 }
formula      = "ohm_drop_v"
