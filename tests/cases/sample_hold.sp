* ----------------------------------------------------------------------------
* sample_hold.sp    ideal sample and hold for the sfdr bench's figures
* ----------------------------------------------------------------------------

.param period    = 1u
.param amplitude = 0.4
.param offset    = 0.9

* Source and clock
vin   in  0 sin({offset} {amplitude} {31/(64*period)})
vclk  clk 0 pulse(0 1 {period/2} 1p 1p {period/2-1p} {period})

* Switch and hold capacitor
s1    in  vout clk 0 track
chold vout 0 1p
.model track sw vt=0.5 vh=0.2 ron=1 roff=1e15

* Use Gear integration, because the trapezoidal rule rings on the 1 ps
* tracking time constant at nanosecond steps and writes that into the held values.
.options method=gear
.tran 1n 66u 0 5n

.control
set num_threads=1
set wr_singlescale
run
wrdata tb_sfdr.txt v(vout) v(clk)
.endc

.end
