* sfdr.sp    short-form SFDR bench of the bootstrapped switch

* ---- Cell and load ---------------------------------------------------------
XDUT  vdd 0 clk vin vout  bootstrap_switch
XCS   vout 0  cap_cmim w=36.52u l=36.52u m=1

* ---- Stimulus --------------------------------------------------------------
* fs 10 MS/s, fin = 31/64 fs. The clock starts in hold so that Cboot charges
* before the first track phase.
VDD   vdd 0   {vdd}
VCLK  clk 0   pulse(0 {vdd} 50n 0.2n 0.2n 49.8n 100n)
VIN   vin 0   sin(1.65 1.55 4.84375meg 0 0 90)

* ---- Run -------------------------------------------------------------------
.control
set num_threads=1
tran 0.05n 6.6u 0 0.1n
wrdata sfdr_wave.txt v(vout) v(clk)

* Two stress hazards seen while tracking, printed for the record. They gate
* nothing, since the stress row is judged by its own bench.
let settled    = time gt 250n
let gate_drain = (v(xdut.g) - v(vout)) * settled
let plate_gate = (v(xdut.ct) - v(xdut.g)) * settled
let ms_vgd_max = vecmax(gate_drain)
let mp_vsd_max = vecmax(plate_gate)
echo "ms_vgd_max_v = $&ms_vgd_max"
echo "mp_vsd_max_v = $&mp_vsd_max"
.endc

.end
