* junctions.sp    forward bias of the well junctions in steady clocking

* ---- Cell and load ---------------------------------------------------------
XDUT  vdd 0 clk vin vout  bootstrap_switch
XCS   vout 0  cap_cmim w=36.52u l=36.52u m=1

* ---- Stimulus --------------------------------------------------------------
VDD   vdd 0   {vdd}
VCLK  clk 0   pulse(0 {vdd} 50n 0.2n 0.2n 49.8n 100n)
VIN   vin 0   sin(1.65 1.55 4.84375meg 0 0 90)

* ---- Run -------------------------------------------------------------------
* Each figure is the largest forward bias of one junction after the first two
* periods, read from node voltages. A negative figure is a junction that stays
* reverse-biased throughout.
.control
set num_threads=1
tran 0.05n 2.05u 0 0.1n
let settled = time gt 200n
let floor   = -10 * (1 - settled)

* p+ over the n-well NW of the charger and the selector
let vdd_over_nw    = vecmax((v(vdd) - v(xdut.nw)) * settled + floor)
let ct_over_nw     = vecmax((v(xdut.ct) - v(xdut.nw)) * settled + floor)
* p+ of MP over its n-well on CT
let g_over_ct      = vecmax((v(xdut.g) - v(xdut.ct)) * settled + floor)
* isolated p-wells over their rings on CT
let bw_over_ring   = vecmax((v(xdut.bw) - v(xdut.ct)) * settled + floor)
let cb_over_ring   = vecmax((v(xdut.cb) - v(xdut.ct)) * settled + floor)
* p-well BW over the n+ of MS and MBT
let bw_over_vin    = vecmax((v(xdut.bw) - v(vin)) * settled + floor)
let bw_over_vout   = vecmax((v(xdut.bw) - v(vout)) * settled + floor)
* p-well CB over the n+ of MK, MX, MR, MC and MB
let cb_over_x      = vecmax((v(xdut.cb) - v(xdut.x)) * settled + floor)
let cb_over_n1     = vecmax((v(xdut.cb) - v(xdut.n1)) * settled + floor)
let cb_over_g      = vecmax((v(xdut.cb) - v(xdut.g)) * settled + floor)
let cb_over_vin    = vecmax((v(xdut.cb) - v(vin)) * settled + floor)

echo "vdd_over_nw_v = $&vdd_over_nw"
echo "ct_over_nw_v = $&ct_over_nw"
echo "g_over_ct_v = $&g_over_ct"
echo "bw_over_ring_v = $&bw_over_ring"
echo "cb_over_ring_v = $&cb_over_ring"
echo "bw_over_vin_v = $&bw_over_vin"
echo "bw_over_vout_v = $&bw_over_vout"
echo "cb_over_x_v = $&cb_over_x"
echo "cb_over_n1_v = $&cb_over_n1"
echo "cb_over_g_v = $&cb_over_g"
echo "cb_over_vin_v = $&cb_over_vin"
.endc

.end
