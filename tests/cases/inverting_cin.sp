* capacitance at inn in the inverting gain of -1, read from the admittance at inn at 100 kHz and 1 MHz
.param rf=100k ibias=10u
vdd vdd 0 {vdd}
vin inp 0 {vcm}
ibias ibias 0 {ibias}
cload out 0 {cload}
vsrc src 0 dc {vcm} ac 1
rin src in_side {rf}
vin_side in_side inn 0
rf out feedback_side {rf}
vfeedback_side feedback_side inn 0
xdut vdd 0 inp inn out ibias miller_ota

.control
ac dec 10 10k 10meg
* both resistors' currents into inn flow into the amplifier's input, whose admittance this is
let y = (i(vin_side) + i(vfeedback_side))/v(inn)
let cpf = imag(y)/(2*pi*frequency)*1e12
meas ac cin_100k_pf find cpf at=100k
meas ac cin_1m_pf find cpf at=1meg
.endc
.end
