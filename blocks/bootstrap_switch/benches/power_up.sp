* power_up.sp    start of the bootstrap from all nodes at zero

* ---- Cell and load ---------------------------------------------------------
XDUT  vdd 0 clk vin vout  bootstrap_switch
XCS   vout 0  cap_cmim w=36.52u l=36.52u m=1

* ---- Stimulus --------------------------------------------------------------
* VDD ramps from zero to the corner's supply in 1 us while VIN stands at
* 3.2 V. The clock runs from t = 0 and swings between VSS and VDD, so its
* high level follows the ramp. The first hold that starts after the ramp
* begins at 1 us, and the one ten periods later at 2 us.
VDD    vdd   0  pwl(0 0 1u {vdd})
VIN    vin   0  3.2
VPHASE phase 0  pulse(0 1 50n 0.2n 0.2n 49.8n 100n)
BCLK   clk   0  v = v(vdd) * v(phase)

* ---- Run -------------------------------------------------------------------
* Every node starts at zero (uic without initial conditions). The power-up
* command adds the control block that runs this analysis and writes the
* voltage of every net a device touches.
.tran 0.02n 2.1u 0 0.02n uic

.end
