* miller_ota slew rate of the buffer, the mean rate from 25 to 75 % of a step from vcm to vcm + 0.4 V and back
.param ibias=10u
vdd vdd 0 {vdd}
vin inp 0 pulse({vcm} {vcm + 0.4} 0.2u 10n 10n 0.5u 1u)
ibias ibias 0 {ibias}
cload out 0 {cload}
xdut vdd 0 inp out out ibias miller_ota

.control
tran 0.1n 1.2u 0 0.1n
let swing = v(out) - v(inp)[0]
* Each edge is timed from vcm + 0.1 V to vcm + 0.3 V, after the charge that the input edge pushes
* through the pair's gates has passed, and over the ringing of the Cc and Rz branch, which a rate
* read at one level follows. An edge that the output never completes fails its measure, and the
* error voids the run.
meas tran rise_time trig swing val=0.1 rise=1 targ swing val=0.3 rise=1
meas tran fall_time trig swing val=0.3 fall=1 targ swing val=0.1 fall=1
let sr_rise_vus = 0.2/rise_time/1e6
let sr_fall_vus = 0.2/fall_time/1e6
let sr_vus = min(sr_rise_vus, sr_fall_vus)
print sr_rise_vus sr_fall_vus sr_vus
.endc
.end
