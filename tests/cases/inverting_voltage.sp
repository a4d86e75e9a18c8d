* miller_ota loop gain of the inverting gain of -1, Middlebrook's voltage injection alone at the output
.param ibias=10u
.param cf=1p
vdd vdd 0 {vdd}
vin inp 0 {vcm}
ibias ibias 0 {ibias}
cload out 0 {cload}
xdut vdd 0 inp inn out ibias miller_ota

* INVERTING NETWORK
vsource source 0 {vcm}
rin source inn 100k
rf feedback inn 100k
cf feedback inn {cf}

* LOOP PROBE
* The probe drives out against the 200 kOhm network, far above the output's impedance,
* so the voltage ratio across it stands for the loop gain.
vprobe out feedback dc 0 ac 1

.control
ac dec 40 1 10g
let loop = -v(out)/v(feedback)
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
