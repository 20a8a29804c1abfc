* coupled_hold.sp    ideal sampler with a known coupling and leakage

* ---- Sampler ---------------------------------------------------------------
* An ideal switch samples VIN onto 2 pF. In hold, 10 fF from VIN and 100 nA
* into VOUT move the held value. Over the 41 ns from 208 ns to 249 ns, while
* VIN ramps by 3.1 V, VOUT rises by 3.1 V x 10f / 2.01p = 15.423 mV and by
* 100n x 41n / 2.01p = 2.040 mV, so the droop is 17.463 mV.
S1     vin vout clk 0  track
CHOLD  vout 0  2p
CCOUP  vin vout  10f
ILEAK  0 vout  pwl(0 0 200.5n 0 200.6n 100n)
.model track sw vt=1.65 vh=0.1 ron=10 roff=1e15

* ---- Stimulus --------------------------------------------------------------
VCLK   clk 0  pulse(0 3.3 50n 0.2n 0.2n 49.8n 100n)
VIN    vin 0  pwl(0 0.1 210n 0.1 240n 3.2)

.options method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 0.05n 260n 0 0.05n
wrdata droop_wave.txt v(vout) v(vin) v(clk)
.endc

.end
