* miller_ota open-loop gain at 1 Hz with the output held at one end of its range, in an inverting gain of -1 about vcm
.param ibias=10u
.param out_end=0 out_room=0.25
.csparam out_level={out_room + out_end*(vdd - 2*out_room)}
vdd vdd 0 {vdd}
vin inp 0 {vcm}
ibias ibias 0 {ibias}
cload out 0 {cload}
xdut vdd 0 inp inn out ibias miller_ota

* INVERTING NETWORK
* signoff wants out_end used on an element line, so the source spells out the level again.
vsource source 0 dc {2*vcm - out_room - out_end*(vdd - 2*out_room)} ac 1
rin source inn 1meg
rf inn out 1meg

.control
* CENTRE THE OUTPUT
* Each pass moves the source by the output's distance from its end, which a closed-loop
* gain of -1 removes. An output that is stuck keeps its distance and fails below.
op
repeat 3
  let x = v(source) + v(out) - out_level
  alter vsource dc = $&x
  op
end
let vout = v(out)
print vout

* GAIN AT 1 HZ
if abs(vout - out_level) gt 5m
  let x = vout*1e3
  set level = "$&x"
  let x = out_level*1e3
  set target = "$&x"
  echo "error: the output sits at $level mV, more than 5 mV from its end at $target mV"
else
  ac lin 1 1 1
  let gain_db = db(v(out)/(v(inp) - v(inn)))
  print gain_db
end
.endc
.end
