* resistor_cell.spice    a 100 ohm resistor in place of the switch
.subckt bootstrap_switch VDD VSS CLK VIN VOUT
RS  VIN VOUT 100
RG  G   VDD  1k
.ends
