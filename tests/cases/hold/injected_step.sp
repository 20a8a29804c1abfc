* injected_step.sp    ideal sampler with a hold step known by construction

* ---- Sampler ---------------------------------------------------------------
* An ideal switch samples VIN onto 2 pF. Each hold edge is followed 2 ns
* later, with the switch open, by a fall of KICK through 10 fF onto VOUT.
* KICK stands at the supply less VIN while the clock is high, so the hold step
* is -(supply - VIN) x 10f / 2.01p. Over the levels from 0.1 V to 3.2 V it
* spreads by 3.1 V x 10f / 2.01p = 15.423 mV, and at mid-scale it changes by
* -10f / 2.01p = -4.975 mV per volt of supply.
S1     vin vout clk 0  track
CHOLD  vout 0  2p
CKICK  kick vout  10f
VLATE  late 0  pulse(0 1 52n 0.2n 0.2n 49.8n 100n)
BKICK  kick 0  v = v(late) * (v(vdd) - v(vin))
.model track sw vt=1.6 vh=0.1 ron=10 roff=1e15

* ---- Stimulus --------------------------------------------------------------
* The test sets supply_v, as the hold command does. VIN follows the hold
* bench of the cell.
VDD    vdd 0  {supply_v}
VCLK   clk 0  pulse(0 {supply_v} 50n 0.2n 0.2n 49.8n 100n)
VIN    vin 0  pwl(0 0.1 325n 0.1 326n 0.542857
+                 425n 0.542857 426n 0.985714 525n 0.985714 526n 1.428571
+                 625n 1.428571 626n 1.871429 725n 1.871429 726n 2.314286
+                 825n 2.314286 826n 2.757143 925n 2.757143 926n 3.2
+                 1025n 3.2 1026n 1.65)

.options method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 0.05n 1.13u 0 0.05n
wrdata hold_wave.txt v(vout) v(vin) v(clk)
.endc

.end
