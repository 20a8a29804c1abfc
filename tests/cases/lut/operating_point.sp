* operating point of one hv device, with its gate capacitance from an ac run
.lib {library} {section}
Vdrain drain 0 {drain}
Vgate  gate  0 dc {gate} ac 1
Vbulk  bulk  0 {bulk}
Xdevice drain gate 0 bulk {device} w={width}u l={length}u

.control
op
let id_a  = abs(i(Vdrain))
let gm_s  = @n.xdevice.n{device}[gm]
let gds_s = @n.xdevice.n{device}[gds]
let vth_v = @n.xdevice.n{device}[vth]
echo "id_a = $&id_a"
echo "gm_s = $&gm_s"
echo "gds_s = $&gds_s"
echo "vth_v = $&vth_v"

* The gate's ac current at 1 MHz gives the whole gate capacitance, overlaps
* included, without the operating-point values of the model.
ac lin 1 1meg 1meg
let cgg_f = -imag(i(Vgate)) / (2 * pi * 1e6)
echo "cgg_f = $&cgg_f"
.endc
.end
