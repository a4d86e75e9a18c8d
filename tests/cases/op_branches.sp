* miller_ota supply current read from the devices that carry it
vdd vdd 0 {vdd}
vin inp 0 {vcm}
ibias ibias 0 10u
cload out 0 {cload}
xdut vdd 0 inp out out ibias miller_ota

.control
op
let tail_ua = @n.xdut.xm5.nsg13_lv_pmos[ids]*1e6
let second_ua = @n.xdut.xm7.nsg13_lv_pmos[ids]*1e6
let bias_ua = @n.xdut.xm8.nsg13_lv_pmos[ids]*1e6
print tail_ua second_ua bias_ua
.endc
.end
