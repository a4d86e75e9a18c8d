* miller_ota slew rate of the buffer at mid-swing of a step from 0.3 V to 0.8 V and back
vdd vdd 0 {vdd}
vin inp 0 pulse(0.3 0.8 1u 1n 1n 2u 4u)
ibias ibias 0 10u
cload out 0 {cload}
xdut vdd 0 inp out out ibias miller_ota

.control
tran 1n 5u 0 1n
let rate = deriv(v(out))
meas tran rise_mid find rate when v(out)=0.55 rise=1
meas tran fall_mid find rate when v(out)=0.55 fall=1
let rise_mid_vus = rise_mid/1e6
let fall_mid_vus = -fall_mid/1e6
print rise_mid_vus fall_mid_vus
.endc
.end
