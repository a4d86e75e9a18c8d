* miller_ota operating point of the unity-gain buffer
.param ibias=10u
vdd vdd 0 {vdd}
vin inp 0 {vcm}
ibias ibias 0 {ibias}
cload out 0 {cload}
xdut vdd 0 inp out out ibias miller_ota

.control
op
let idd_ua = -i(vdd)*1e6
print idd_ua
.endc
.end
