* tiny_cell_rc.spice    tiny_cell as Magic writes it with wire resistance
.subckt tiny_cell VDD VSS A W
X0 W__label3xt0 A__label2xt0 W__label3xt1 W__label3xt2 sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.6u pre_layout=0
Rw0 A A__label2xt0 12.5
Rw1 W W__label3xt0 3.1
Rw2 W W__label3xt1 3.1
Rw3 W__label3xt1 W__label3xt2 40.2
Cw0 A__label2xt0 VSS 1f
.ends
