* ----------------------------------------------------------------------------
* divider.sp    hv devices on the taps of a resistive divider
* ----------------------------------------------------------------------------

.lib cornerMOShv.lib mos_tt

* The gate of XN sits at 3.5 V and the pmos XP stays off. No terminal draws
* more than leakage from a tap, so tap k holds k/8 of the 4 V supply.
.subckt divider_cell n2 n4 n6 n7 vss
XN vss n7 vss vss sg13_hv_nmos w=1u l=0.6u
XP n2 n6 n4 n4 sg13_hv_pmos w=1u l=0.5u
.ends divider_cell

* Supply and taps
vdd  n8 0  4
r8   n8 n7 1k
r7   n7 n6 1k
r6   n6 n5 1k
r5   n5 n4 1k
r4   n4 n3 1k
r3   n3 n2 1k
r2   n2 n1 1k
r1   n1 0  1k

xdut n2 n4 n6 n7 0 divider_cell

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 1n
wrdata divider.txt v(n2) v(n4) v(n6) v(n7)
.endc

.end
