* on-resistance of one hv device passing a small current
.lib {library} {section}
Vgate  gate  0 {gate}
Vbulk  bulk  0 {bulk}
Iprobe 0 drain {current}
Xdevice drain gate 0 bulk {device} w={width}u l={length}u

.control
op
let ron_ohm = v(drain) / {current}
echo "ron_ohm = $&ron_ohm"
.endc
.end
