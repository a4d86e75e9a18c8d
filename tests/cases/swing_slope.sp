* miller_ota open-loop gain with the output held at one end, the slope between two operating points either side of it
.param ibias=10u
.param out_end=0 out_room=0.25
.param out_level={out_room + out_end*(vdd - 2*out_room)}
.csparam out_level={out_level}
.csparam first_source={2*vcm - out_level}
vdd vdd 0 {vdd}
vin inp 0 {vcm}
ibias ibias 0 {ibias}
cload out 0 {cload}
xdut vdd 0 inp inn out ibias miller_ota

* INVERTING NETWORK
vsource source 0 {2*vcm - out_level}
rin source inn 1meg
rf inn out 1meg

.control
* CROSSING
let x = first_source - 0.04
set low = "$&x"
let x = first_source + 0.04
set high = "$&x"
let x = out_level
set target = "$&x"
dc vsource $low $high 0.5m
meas dc centre when v(out)=$target cross=1
set sweep = $curplot

* TWO POINTS
* The input difference moves by microvolts between the two points, so the tolerances are
* tightened far below the default vntol of 1 uV.
option reltol=1e-8 vntol=1e-12 abstol=1e-16
let x = centre - 2m
alter vsource dc = $&x
op
set below = $curplot
let x = {$sweep}.centre + 2m
alter vsource dc = $&x
op
let vout = ({$below}.v(out) + v(out))/2
let gain_db = db((v(out) - {$below}.v(out))/((v(inp) - v(inn)) - ({$below}.v(inp) - {$below}.v(inn))))
print vout gain_db
.endc
.end
