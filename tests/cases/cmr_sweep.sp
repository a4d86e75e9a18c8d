* miller_ota loop gain across the input common mode, from two DC sweeps 2 mV apart in the loop
vdd vdd 0 {vdd}
vin inp 0 {vcm}
ibias ibias 0 10u
cload out 0 {cload}
xdut vdd 0 inp inn out ibias miller_ota

* HELD OR FOLLOWING OUTPUT
* With held = 1 the shift tracks vin, so the output stays at vcm while the inputs move.
* With held = 0 there is no shift and the output follows vin, as in the buffer. The
* injection between the two sweeps is 2 mV at the output and only a few uV across the pair.
bshift out fed v = {held}*({vcm} - v(inp))
vinject fed inn dc 0

* The tolerances are a thousand times tighter than the defaults, so the few-uV difference
* across the pair is resolved. Tighter settings fail to converge near the rails.
.option reltol=1e-6 vntol=1e-9 abstol=1e-13

.control
op
let x = v(vdd)
set vtop = "$&x"
destroy all

alter vinject dc = 1m
dc vin 0 $vtop 1m
alter vinject dc = -1m
dc vin 0 $vtop 1m

let moved = dc1.v(out) - dc2.v(out)
let across = (dc1.v(inp) - dc1.v(inn)) - (dc2.v(inp) - dc2.v(inn))
wrdata loop_gain.txt moved across
let points = length(moved)
print points
.endc
.end
