* stand_in_cell.spice    plain nmos sampler under the cell's name and ports
.subckt bootstrap_switch VDD VSS CLK VIN VOUT
X0 VOUT CLK VIN W sg13_hv_nmos ad=2.4p pd=10.96u as=2.4p ps=10.96u w=10u l=0.6u pre_layout=0
X1 W VDD VSS W sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.6u pre_layout=0
C0 VIN VOUT 0.01f
.ends
