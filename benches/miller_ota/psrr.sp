* miller_ota rejection of vdd ripple at 1 kHz, referred to the input of the buffer
.param ibias=10u
vdd vdd 0 dc {vdd} ac 1
vin inp 0 {vcm}
ibias ibias 0 {ibias}
cload out 0 {cload}
xdut vdd 0 inp out out ibias miller_ota

.control
* The buffer's gain is one, so the output ripple is the ripple referred to the input.
ac lin 1 1k 1k
let psrr_1k_db = -db(v(out))
print psrr_1k_db
.endc
.end
