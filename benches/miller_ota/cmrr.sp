* miller_ota common-mode rejection at 1 kHz, a common-mode source in series with both inputs of the buffer
.param ibias=10u
vdd vdd 0 {vdd}
vin inp 0 dc {vcm} ac 1
ibias ibias 0 {ibias}
cload out 0 {cload}
xdut vdd 0 inp inn out ibias miller_ota

* COMMON-MODE SOURCE
* The second source moves inn with inp, so the loop sees no difference and the output
* carries the common-mode ripple divided by the rejection.
vcmfb inn out dc 0 ac 1

.control
ac lin 1 1k 1k
let cmrr_1k_db = -db(v(out))
print cmrr_1k_db
.endc
.end
