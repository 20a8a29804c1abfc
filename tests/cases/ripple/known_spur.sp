* known_spur.sp    sampled sine with a second harmonic and a supply spur

* ---- Sampler ---------------------------------------------------------------
* An ideal switch samples VIN onto 2 pF, closing while the clock is high.
S1     vin vout clk 0  track
CHOLD  vout 0  2p
.model track sw vt=1.625 vh=0.1 ron=10 roff=1e15

* ---- Stimulus --------------------------------------------------------------
* The test sets supply_v, ripple_v and ripple_hz for each run, as the ripple
* command does.
* VIN is the full-scale carrier in bin 31 of 64, a second harmonic 74 dB
* below it, which aliases to bin 2, and the supply's deviation from its DC
* level times 9.803e-3. The 50 mV ripple thus adds 4.9015e-4 V, 70 dB below
* the carrier. Locked to the clock, it is sampled at one phase and adds only
* an offset. Three bins off 10 MHz, it lands in bin 3 and sets the SFDR.
VDD    vdd 0  sin({supply_v} {ripple_v} {ripple_hz} 0 0 270)
VCLK   clk 0  pulse(0 {supply_v} 50n 0.2n 0.2n 49.8n 100n)
BIN    vin 0  v = 1.65 + 1.55 * cos(2 * pi * 4.84375e6 * time)
+              + 3.0927e-4 * cos(4 * pi * 4.84375e6 * time)
+              + 9.803e-3 * (v(vdd) - supply_v)

.options method=gear
.tran 0.05n 6.6u 0 0.1n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
run
wrdata stress_wave.txt v(vout) v(clk)
.endc

.end
