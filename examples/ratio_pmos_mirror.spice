* pmos_mirror output current over its 10 uA reference
XDUT IREF OUT VDD pmos_mirror
VDD VDD 0 {vdd}
IREF IREF 0 10u
VOUT OUT 0 0.9

.control
op
let ratio = i(vout) / 10u
print ratio
.endc
.end
