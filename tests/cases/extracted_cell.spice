* extracted_cell.spice    a cell in the form Magic extracts, for the wells step
.subckt bootstrap_switch VDD VSS CLK VIN VOUT
X0 VOUT g VIN bw sg13_hv_nmos ad=1.14p pd=6.38u as=2.04p ps=12.68u w=6u
+ l=0.6u pre_layout=0
X1 VIN g cb cb sg13_hv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.6u pre_layout=0
X2 ct cb cap_cmim l=30u w=30u
X3 bw CLK VSS VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.6u pre_layout=0
Cw0 CLK VDD 3.78975e-15
Cw1 g bw 1.1899e-16
.ends bootstrap_switch
