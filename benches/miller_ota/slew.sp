* miller_ota slew rate of the buffer, a step from vcm - 0.1 V to vcm + 0.1 V and back
vdd vdd 0 {vdd}
vin inp 0 pulse({vcm - 0.1} {vcm + 0.1} 1u 1n 1n 2u 4u)
ibias ibias 0 10u
cload out 0 {cload}
xdut vdd 0 inp out out ibias miller_ota

.control
tran 1n 5u 0 1n
let rate = deriv(v(out))
* Each edge is read from the end of the input's 1 ns edge, so the charge that the moving
* input couples straight to the output does not count as slewing.
meas tran rise_max max rate from=1.001u to=3u
meas tran fall_min min rate from=3.002u to=5u
let sr_rise_vus = rise_max/1e6
let sr_fall_vus = -fall_min/1e6
let sr_vus = min(sr_rise_vus, sr_fall_vus)
print sr_rise_vus sr_fall_vus sr_vus
.endc
.end
