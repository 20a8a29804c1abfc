** An isolbox line that has lost its substrate pin
.subckt bootstrap_switch VDD VSS CLK VIN VOUT
MMS VOUT G VIN BW sg13_hv_nmos w=12u l=0.6u ng=2 m=1
DIS BW VDD isolbox l=16u w=14u
.ends
