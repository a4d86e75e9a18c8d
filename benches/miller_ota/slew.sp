* miller_ota slew rate of the buffer, a step from vcm - 0.1 V to vcm + 0.1 V and back
vdd vdd 0 {vdd}
vin inp 0 pulse({vcm - 0.1} {vcm + 0.1} 0.2u 1n 1n 0.5u 1u)
ibias ibias 0 10u
cload out 0 {cload}
xdut vdd 0 inp out out ibias miller_ota

.control
* A 1 ns step limit reads the largest rate up to 8 % low on the fastest edges, and 0.1 ns
* reads within 0.2 % of 0.05 ns.
tran 0.1n 1.2u 0 0.1n
let rate = deriv(v(out))
* Each edge is read from the end of the input's 1 ns edge, so the charge that the moving
* input couples straight to the output does not count as slewing.
meas tran rise_max max rate from=0.201u to=0.701u
meas tran fall_min min rate from=0.702u to=1.2u
let sr_rise_vus = rise_max/1e6
let sr_fall_vus = -fall_min/1e6
let sr_vus = min(sr_rise_vus, sr_fall_vus)
print sr_rise_vus sr_fall_vus sr_vus
.endc
.end
