# unknown_key.toml    a compared-only figure with its reason misspelled
[[figure]]
id           = "misspelled_reason"
note         = "10-bit 20 MHz SAR ADC: full design flow and engineering practice"
section      = "4.2 Measured performance"
quantity     = "measured SFDR of the 10-bit SAR ADC"
printed      = 68.0
printed_text = "68dB"
unit         = "dB"
inputs       = {}
formula      = "none"
reasons      = "It is a measured figure."
