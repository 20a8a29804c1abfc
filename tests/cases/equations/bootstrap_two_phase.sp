* two-phase bootstrap of one hv nmos gate at two input voltages
.lib {library} {section}
.model phase sw vt=0.5 vh=0.1 ron=1 roff=1e12

Vsupply supply 0 {vdd}
Vhold   hold   0 pwl(0 1 {hold_end}n 1 {hold_fall}n 0)
Vtrack  track  0 pwl(0 0 {track_start}n 0 {track_rise}n 1)
Vlow    low    0 {vin_low}
Vhigh   high   0 {vin_high}

* Bench at the lower input
Scharge_low  top_low    supply    hold  0 phase
Sground_low  bottom_low 0         hold  0 phase
Sclear_low   gate_low   0         hold  0 phase
Sinput_low   bottom_low low       track 0 phase
Sboost_low   top_low    gate_low  track 0 phase
Cboot_low    top_low    bottom_low {cboot}
Cp_low       gate_low   0          {cp}
Xswitch_low  low gate_low low low {device} w={width}u l={length}u

* Bench at the higher input
Scharge_high top_high    supply    hold  0 phase
Sground_high bottom_high 0         hold  0 phase
Sclear_high  gate_high   0         hold  0 phase
Sinput_high  bottom_high high      track 0 phase
Sboost_high  top_high    gate_high track 0 phase
Cboot_high   top_high    bottom_high {cboot}
Cp_high      gate_high   0           {cp}
Xswitch_high high gate_high high high {device} w={width}u l={length}u

.control
tran 0.1n {stop}n
meas tran gate_low_v  find v(gate_low)  at={sample}n
meas tran gate_high_v find v(gate_high) at={sample}n
let vgs_low_v  = gate_low_v - {vin_low}
let vgs_high_v = gate_high_v - {vin_high}
echo "vgs_low_v = $&vgs_low_v"
echo "vgs_high_v = $&vgs_high_v"
.endc
.end
