* miller_ota input-referred noise of the unity-gain buffer
.param ibias=10u
vdd vdd 0 {vdd}
vin inp 0 dc {vcm} ac 1
ibias ibias 0 {ibias}
cload out 0 {cload}
xdut vdd 0 inp out out ibias miller_ota

.control
* ngspice refers each step of the integral to the input with the gain at its upper end,
* so the sweep is fine enough to keep that error under 1 % where the gain falls in band.
noise v(out) vin dec 200 1 1meg
setplot noise1
* noise analysis has no meas, so 100 kHz is read from point 1000 of the sweep
let at_100k = abs(frequency[1000]/1e5 - 1) lt 1e-9
if at_100k
  let vn_100k_nv = inoise_spectrum[1000]*1e9
  print vn_100k_nv
end
setplot noise2
let vn_int_uv = inoise_total*1e6
print vn_int_uv
.endc
.end
