# simulated.toml    simulated figures of the committed cell
# Copied to five digits from the output of opahold validate on the cell
# with MS 12 um and CBOOT 1.35 pF.

[tt]
gate_loss_v    = 0.43137
ron_mean_ohm   = 169.93
ron_spread_pct = 2.5743
settle_ns      = 5.543
spur_ratio     = 0.00020822

[ss_hot]
gate_loss_v    = 0.34653
ron_mean_ohm   = 275.57
ron_spread_pct = 2.7301
settle_ns      = 9.5688
spur_ratio     = 0.00011961

[ff_hot]
gate_loss_v    = 0.43627
ron_mean_ohm   = 223.85
ron_spread_pct = 3.4175
settle_ns      = 7.3008
spur_ratio     = 0.000141
