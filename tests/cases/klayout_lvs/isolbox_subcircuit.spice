** Isolboxes as subcircuit calls, as xschem writes them without lvs_netlist
.subckt bootstrap_switch VDD VSS CLK VIN VOUT
XMS VOUT G VIN BW sg13_hv_nmos w=12u l=0.6u ng=2 m=1
XDIS BW VDD VSS isolbox l=16u w=14u
.ends
