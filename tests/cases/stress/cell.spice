* cell.spice    a flat cell in the form Magic extracts, for the stress check
.subckt other_cell A B
X0 A B A B sg13_hv_nmos w=1u l=0.6u
.ends other_cell

.subckt bootstrap_switch VDD VSS CLK VIN VOUT
X0 VSS ckb n1 VSS sg13_hv_nmos ad=2.55p pd=15.68u as=1.425p ps=7.88u w=7.5u l=0.6u pre_layout=0
X1 g x ct ct sg13_hv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
* switch, with its length on a continuation line
X2 VOUT g VIN bw sg13_hv_nmos ad=1.14p pd=6.38u as=2.04p ps=12.68u w=12u
+ l=0.6u pre_layout=0
X19 ct cb cap_cmim l=15u w=15u
Xwell_DIB cb VDD VSS isolbox l=20.000u w=16.000u
C0 CLK VDD 3.78975e-15
R0 ct cb 12.5
.param relief=1
.ends bootstrap_switch
