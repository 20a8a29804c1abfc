# text_input.toml    a figure with an input written as text
[[figure]]
id           = "text_input"
note         = "ADC sampling circuit system design: the bootstrap switch (advanced IC design masterclass)"
section      = "5.2 Five deep pits I fell into and the lessons learned"
quantity     = "drop of the ESD leakage across the switch Ron"
printed      = 10e-6
printed_text = "10μV"
unit         = "V"
inputs       = { current_a = "100nA", resistance_ohm = 100.0 }
formula      = "ohm_drop_v"
