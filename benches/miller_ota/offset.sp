* miller_ota input offset of the unity-gain buffer
.param ibias=10u
vdd vdd 0 {vdd}
vin inp 0 {vcm}
ibias ibias 0 {ibias}
cload out 0 {cload}
xdut vdd 0 inp out out ibias miller_ota

.control
op
let vos_mv = (v(out) - v(inp))*1e3
print vos_mv
.endc
.end
