** Two isolboxes in the kit's LVS form, as xschem writes them with lvs_netlist set
.subckt bootstrap_switch VDD VSS CLK VIN VOUT
*.PININFO VDD:B VSS:B CLK:I VIN:I VOUT:O
MMS VOUT G VIN BW sg13_hv_nmos w=12u l=0.6u ng=2 m=1
MMBH BW CLK VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 m=1
DIS BW VDD VSS isolbox l=16u w=14u
MMB VIN G CB CB sg13_hv_nmos w=20u l=0.6u ng=2 m=1
DIB CB VDD VSS isolbox
+ l=20u w=16u
CCBOOT G CB cap_cmim w=30e-6 l=30e-6 m=1
.ends
