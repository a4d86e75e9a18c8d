* miller_ota open-loop differential and supply gains at 1 kHz, loop broken at DC only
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

* SUPPLY
vdd_supply vdd_supply 0 dc {vdd} ac 1
vin_supply inp_supply 0 {vcm}
ibias_supply ibias_supply 0 10u
cload_supply out_supply 0 {cload}
xsupply vdd_supply 0 inp_supply inn_supply out_supply ibias_supply miller_ota
lbreak_supply out_supply inn_supply 1e9
cground_supply inn_supply 0 1e9

.control
ac lin 1 1k 1k
let ad_re = real(v(out_differential))
let ad_im = imag(v(out_differential))
let add_re = real(v(out_supply))
let add_im = imag(v(out_supply))
print ad_re ad_im add_re add_im
.endc
.end
