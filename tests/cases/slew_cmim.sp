* cap_cmim of the Miller capacitor's size alone, its capacitance from the current at 1 MHz
vdrive top 0 dc 0 ac 1
xcc top 0 cap_cmim w={cc_w} l={cc_l} m=1

.control
ac lin 1 1meg 1meg
let cc_pf = abs(i(vdrive))/(2*pi*1e6)*1e12
print cc_pf
.endc
.end
