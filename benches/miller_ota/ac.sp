* miller_ota loop gain in unity feedback, Tian's two injections at the output
.param ibias=10u
.param sw=0
vdd vdd 0 {vdd}
vin inp 0 {vcm}
ibias ibias 0 {ibias}
cload out 0 {cload}
xdut vdd 0 inp inn out ibias miller_ota

* LOOP PROBE
* vprobe carries the voltage injection (sw=0), iprobe the current injection (sw=1).
vprobe out inn dc 0 ac {1-sw}
iprobe 0 out dc 0 ac {sw}

.control
ac dec 40 1 10g
alterparam sw=1
reset
ac dec 40 1 10g
let vx1 = ac1.v(out)
let iv1 = ac1.i(vprobe)
let vx2 = v(out)
let iv2 = i(vprobe)
let loop = -1/(1 - 1/(2*(iv1*vx2 - vx1*iv2) + vx1 + iv2))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac gain_db find loop_db at=1
meas ac fu when loop_db=0 fall=1
meas ac phase_u find loop_deg at=fu
let ugbw_mhz = fu/1e6
let pm_deg = 180 + phase_u
print gain_db ugbw_mhz pm_deg
.endc
.end
