* gate charge of one hv nmos as its gate ramps from VSS to VIN + VGS
.lib {library} {section}
Vinput input 0 {vin}
Vgate  gate  0 pwl(0 0 1u {gate})
Xdevice input gate input input {device} w={width}u l={length}u

.control
tran 1n 1u
meas tran flow_c integ i(Vgate) from=0 to=1u
let qg_c = -flow_c
echo "qg_c = $&qg_c"
.endc
.end
