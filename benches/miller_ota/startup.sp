* miller_ota start-up of the unity-gain buffer on a 1 us supply ramp
.param ibias=10u
vdd vdd 0 pwl(0 0 1u {vdd})
vin inp 0 {vcm}
cload out 0 {cload}
xdut vdd 0 inp out out ibias miller_ota

* REFERENCE SINK
* The sink follows the supply and loses its current below 0.1 V, as a real one would,
* so that it cannot drag the ibias pin below ground while vdd is still low.
bref ibias 0 i = {ibias} * min(max(v(vdd), 0)/{vdd}, 1) * tanh(max(v(ibias), 0)/0.05)

.control
tran 5n 20u
* excess is the distance from vcm in units of the 1 % band, and vdd passes 90 % at 0.9 us
let excess = abs(v(out) - v(inp))/(0.01*v(inp))
meas tran excess_end max excess from=18u to=20u
print excess_end
meas tran t_last when excess=1 cross=last
* An output that leaves the band in the last 2 us of the run has not settled.
* An output that is already in the band at 0.9 us has settled in no time.
if excess_end lt 1
  let settle_us = t_last*1e6 - 0.9
  if settle_us lt 0
    let settle_us = 0
  end
  print settle_us
end
.endc
.end
