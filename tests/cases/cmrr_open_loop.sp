* miller_ota open-loop differential and common-mode gains at 1 kHz, loop broken at DC only
* Each copy has its own supply and bias. Its inductor closes the loop at DC only, so the
* operating point is that of the buffer.

* DIFFERENTIAL
vdd_differential vdd_differential 0 {vdd}
vin_differential inp_differential 0 dc {vcm} ac 1
ibias_differential ibias_differential 0 10u
cload_differential out_differential 0 {cload}
xdifferential vdd_differential 0 inp_differential inn_differential out_differential ibias_differential miller_ota
lbreak_differential out_differential inn_differential 1e9
cground_differential inn_differential 0 1e9

* COMMON MODE
* The capacitor returns to the input source instead of ground, so inn moves with inp.
vdd_common vdd_common 0 {vdd}
vin_common inp_common 0 dc {vcm} ac 1
ibias_common ibias_common 0 10u
cload_common out_common 0 {cload}
xcommon vdd_common 0 inp_common inn_common out_common ibias_common miller_ota
lbreak_common out_common inn_common 1e9
creturn_common inn_common inp_common 1e9

.control
ac lin 1 1k 1k
let ad_re = real(v(out_differential))
let ad_im = imag(v(out_differential))
let acm_re = real(v(out_common))
let acm_im = imag(v(out_common))
print ad_re ad_im acm_re acm_im
.endc
.end
