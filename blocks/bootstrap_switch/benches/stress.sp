* stress.sp    terminal voltages of every device in full-scale operation

* ---- Cell and load ---------------------------------------------------------
XDUT  vdd 0 clk vin vout  bootstrap_switch
XCS   vout 0  cap_cmim w=36.52u l=36.52u m=1

* ---- Stimulus --------------------------------------------------------------
* The first ten periods step VIN between 0.1 V and 3.2 V in the middle of each
* hold, so that every track edge from 150 ns on finds VOUT 3.1 V away from
* VIN, upwards and downwards in turn. From 1.025 us the sine of the sfdr bench
* runs for 32 periods, which sample it at 32 phases spread over its cycle.
* The sine source stands in series with the step source. It gives 0 V until
* then, and the step source holds the 1.65 V offset from then on.
VDD   vdd  0     {vdd}
VCLK  clk  0     pulse(0 {vdd} 50n 0.2n 0.2n 49.8n 100n)
VSTEP step 0     pwl(0 0.1 125n 0.1 126n 3.2 225n 3.2 226n 0.1 325n 0.1 326n 3.2
+                    425n 3.2 426n 0.1 525n 0.1 526n 3.2 625n 3.2 626n 0.1
+                    725n 0.1 726n 3.2 825n 3.2 826n 0.1 925n 0.1 926n 3.2
+                    1.024u 3.2 1.025u 1.65)
VSINE vin  step  sin(0 1.55 4.84375meg 1.025u 0 0)

* ---- Run -------------------------------------------------------------------
* The stress command adds the control block that runs this analysis and
* writes the voltage of every net a device touches.
.tran 0.05n 4.225u 0 0.05n

.end
