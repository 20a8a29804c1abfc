v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {tiny.sym} 0 0 0 0 {name=XDUT}
C {lab_pin.sym} -80 -40 0 0 {name=l1 lab=g}
C {lab_pin.sym} -80 0 0 0 {name=l2 lab=a}
C {lab_pin.sym} 80 0 0 1 {name=l3 lab=0}
C {lab_pin.sym} 0 50 0 0 {name=l4 lab=0}
C {vsource.sym} -200 0 0 0 {name=VG value=CACE\{vdd\}}
C {lab_pin.sym} -200 -30 0 0 {name=l5 lab=g}
C {lab_pin.sym} -200 30 0 0 {name=l6 lab=0}
C {vsource.sym} -300 0 0 0 {name=VA value=0.1}
C {lab_pin.sym} -300 -30 0 0 {name=l7 lab=a}
C {lab_pin.sym} -300 30 0 0 {name=l8 lab=0}
C {code_shown.sym} -400 200 0 0 {name=MODELS only_toplevel=true value="
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/ngspice/models/cornerMOShv.lib CACE\{corner\}
.include CACE\{DUT_path\}
.temp CACE\{temperature\}
"}
C {code_shown.sym} 0 200 0 0 {name=CONTROL only_toplevel=true value="
.control
set num_threads=CACE\{jobs\}
set wr_singlescale
option numdgt=8
tran 1n 4n
wrdata CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data v(g) i(va)
let points = length(time)
echo time_points = $&points
.endc
"}
