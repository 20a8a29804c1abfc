** A netlist of another cell
.subckt sample_hold VDD VSS CLK VIN VOUT
DIS BW VDD VSS isolbox l=16u w=14u
.ends
