* inverter_overshoot.sp    overshoot of a clock inverter against its input edge

* ---- Inverter and load ----------------------------------------------------
* MINP and MINN of the cell, loaded by about the gate capacitance of CKB.
.lib cornerMOShv.lib mos_tt
.param edge=0.2n
VDD   vdd 0    3.3
VIN   in  0    pulse(0 3.3 1n {edge} {edge} 10n 20n)
XP    out in   vdd vdd sg13_hv_pmos w=16u l=0.5u ng=2
XN    out in   0   0   sg13_hv_nmos w=8u  l=0.6u ng=1
CL    out 0    150f

* ---- Run -------------------------------------------------------------------
* Each line gives how far the output stands past VDD and below VSS for one
* input edge, in volts.
.control
set num_threads=1
foreach edge 0.2n 0.5n 1n 2n 4n
  alterparam edge=$edge
  reset
  tran 5p 25n
  let over  = vecmax(v(out)) - 3.3
  let under = -vecmin(v(out))
  echo "edge $edge over_v = $&over under_v = $&under"
end
.endc

.end
