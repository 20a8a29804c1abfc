* tiny_cell, one nmos in an isolated p-well, as Magic writes a cell
.subckt tiny_cell VDD VSS A W
X0 W A W W sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.6u pre_layout=0
C0 A VSS 1f
.ends
