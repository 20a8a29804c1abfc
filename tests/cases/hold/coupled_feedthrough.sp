* coupled_feedthrough.sp    ideal sampler in hold with a known coupling

* ---- Sampler ---------------------------------------------------------------
* An ideal switch samples mid-scale onto 2 pF and then opens for good. 1 fF
* from VIN then carries 1f / 2.001p of the input to VOUT, a rejection of
* 20 log10(2001) = 66.025 dB.
S1     vin vout clk 0  track
CHOLD  vout 0  2p
CCOUP  vin vout  1f
.model track sw vt=1.65 vh=0.1 ron=10 roff=1e15

* ---- Stimulus --------------------------------------------------------------
VCLK   clk 0  pwl(0 0 50n 0 50.2n 3.3 100n 3.3 100.2n 0)
VIN    vin 0  sin(1.65 1.55 4.84375meg 200n 0 0)

.options method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 0.05n 3.5035u 0 0.05n
wrdata feedthrough_wave.txt v(vout) v(vin) v(clk)
.endc

.end
