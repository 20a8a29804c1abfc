* RC tracker whose resistance moves with the input, written out at a fine step
Vinput input 0 sin({common} {amplitude} {fin})
Bswitch input output i = (v(input) - v(output)) / ({ron} * (1 + {delta} * (v(input) - {common}) / {amplitude}))
Csample output 0 {cs}

.options reltol=1e-7 abstol=1e-15 vntol=1e-9
.ic v(output)={common}
.control
tran {step} {stop} 0 {step}
wrdata tracking.txt v(output)
echo "tracking_done = 1"
.endc
.end
