** Test cell isolbox_tie: one isolbox with an nmos in its p-well
.subckt isolbox_tie VDD VSS BW
MMN VDD BW BW BW sg13_hv_nmos w=1u l=0.6u ng=1 m=1
DIS BW VDD VSS isolbox l=8u w=8u
.ends
