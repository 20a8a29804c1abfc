** The cell written with lvs_ignore set, so that no isolbox is left
.subckt bootstrap_switch VDD VSS CLK VIN VOUT
MMS VOUT G VIN BW sg13_hv_nmos w=12u l=0.6u ng=2 m=1
.ends
