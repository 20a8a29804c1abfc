* tiny_bench.sp    gate of the nmos 3.5 V over its well
XDUT  vdd 0 a w  tiny_cell
VDD   vdd 0  3.3
VA    a   0  pwl(0 0 1n 3.5)
VW    w   0  0
.tran 0.01n 4n
.end
