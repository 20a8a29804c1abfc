* feedthrough.sp    full-scale input near fs/2 against the held node

* ---- Cell and load ---------------------------------------------------------
XDUT  vdd 0 clk vin vout  bootstrap_switch
XCS   vout 0  cap_cmim w=36.52u l=36.52u m=1

* ---- Stimulus --------------------------------------------------------------
* One track phase from 50 ns to 100 ns samples mid-scale, and the clock then
* stays low. The sine starts at 200 ns and runs for 16 cycles, of which the
* hold command reads the last 15.
VDD   vdd  0     {vdd}
VCLK  clk  0     pwl(0 0 50n 0 50.2n {vdd} 100n {vdd} 100.2n 0)
VIN   vin  0     sin(1.65 1.55 4.84375meg 200n 0 0)

* ---- Run -------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 0.05n 3.5035u 0 0.05n
wrdata feedthrough_wave.txt v(vout) v(vin) v(clk)
.endc

.end
