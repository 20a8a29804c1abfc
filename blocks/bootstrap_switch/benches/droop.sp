* droop.sp    held sample while the input ramps through the hold

* ---- Cell and load ---------------------------------------------------------
XDUT  vdd 0 clk vin vout  bootstrap_switch
XCS   vout 0  cap_cmim w=36.52u l=36.52u m=1

* ---- Stimulus --------------------------------------------------------------
* VOUT tracks 0.1 V until the hold edge at 200 ns. VIN then ramps to 3.2 V
* from 210 ns to 240 ns, once the hold step has settled and before the next
* track edge at 250 ns.
VDD   vdd  0     {vdd}
VCLK  clk  0     pulse(0 {vdd} 50n 0.2n 0.2n 49.8n 100n)
VIN   vin  0     pwl(0 0.1 210n 0.1 240n 3.2)

* ---- Run -------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 0.05n 260n 0 0.05n
wrdata droop_wave.txt v(vout) v(vin) v(clk)
.endc

.end
