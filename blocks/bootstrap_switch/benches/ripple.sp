* ripple.sp    sfdr stimulus with ripple on the supply

* ---- Cell and load ---------------------------------------------------------
XDUT  vdd 0 clk vin vout  bootstrap_switch
XCS   vout 0  cap_cmim w=36.52u l=36.52u m=1

* ---- Stimulus --------------------------------------------------------------
* The ripple command sets supply_v, ripple_v and ripple_hz for each of its
* three runs. The ripple peaks at the end of each hold phase, where CBOOT
* takes its charge, so the locked run boosts the gate the most. The clock
* swings to the DC level of the supply.
VDD   vdd  0     sin({supply_v} {ripple_v} {ripple_hz} 0 0 270)
VCLK  clk  0     pulse(0 {supply_v} 50n 0.2n 0.2n 49.8n 100n)
VIN   vin  0     sin(1.65 1.55 4.84375meg 0 0 90)

* ---- Run -------------------------------------------------------------------
* The first two periods charge CBOOT and the last 64 are the record. The
* stress command adds the control block that runs this analysis and writes
* the voltage of every net a device touches. The largest time step is that
* of the sfdr bench. A finer one takes longer and moves the figures little.
.tran 0.1n 6.6u 0 0.2n

.end
