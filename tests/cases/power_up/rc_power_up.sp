* rc_power_up.sp    switched RC with a known first-sample error

* ---- Switch and hold capacitor --------------------------------------------
* The switch closes while the clock phase is high, 50 ns in each 100 ns, and
* charges 2 pF through 25 kohm, so each track phase takes the error of VOUT
* down by exp(-1). The ten track phases before the first hold from 1 us leave
* 3.2 V exp(-10) and the twenty before the hold from 2 us leave 3.2 V exp(-20),
* so the first sample is 3.2 V (exp(-10) - exp(-20)) = 0.14527 mV off.
S1     vin vout phase 0  track
CHOLD  vout 0  2p
.model track sw vt=0.5 vh=0.1 ron=25k roff=1e15

* ---- Stimulus --------------------------------------------------------------
VDD    vdd   0  pwl(0 0 1u 3.3)
VIN    vin   0  3.2
VPHASE phase 0  pulse(0 1 50n 1p 1p 50n 100n)
BCLK   clk   0  v = v(vdd) * v(phase)

.options method=gear
.tran 0.05n 2.1u 0 0.05n uic

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
run
wrdata power_up_wave.txt v(vout) v(clk) v(vdd) v(vin)
.endc

.end
