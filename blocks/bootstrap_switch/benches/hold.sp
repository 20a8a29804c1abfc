* hold.sp    hold step at eight input levels and at mid-scale

* ---- Cell and load ---------------------------------------------------------
XDUT  vdd 0 clk vin vout  bootstrap_switch
XCS   vout 0  cap_cmim w=36.52u l=36.52u m=1

* ---- Stimulus --------------------------------------------------------------
* The hold command sets supply_v for each of its two runs. VIN takes the
* eight levels from 0.1 V to 3.2 V and then mid-scale, each set 25 ns into a
* hold and tracked in the next track phase, so the hold edges from 300 ns to
* 1100 ns each hold one level. The first two periods charge CBOOT.
VDD   vdd  0     {supply_v}
VCLK  clk  0     pulse(0 {supply_v} 50n 0.2n 0.2n 49.8n 100n)
VIN   vin  0     pwl(0 0.1 325n 0.1 326n 0.542857
+                    425n 0.542857 426n 0.985714 525n 0.985714 526n 1.428571
+                    625n 1.428571 626n 1.871429 725n 1.871429 726n 2.314286
+                    825n 2.314286 826n 2.757143 925n 2.757143 926n 3.2
+                    1025n 3.2 1026n 1.65)

* ---- Run -------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 0.05n 1.13u 0 0.05n
wrdata hold_wave.txt v(vout) v(vin) v(clk)
.endc

.end
