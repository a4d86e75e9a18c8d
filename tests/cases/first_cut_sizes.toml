# Hand-sized first cut of the two-stage Miller OTA, written before the sizing tool exists.
# The sizing tool will replace this record. Sizes come from the budgets of the plan and
# ngspice operating-point probes, as doc/miller_ota/first_cut.md describes.

[block]
name = "miller_ota"
ports = ["vdd", "vss", "inp", "inn", "out", "ibias"]
ibias_ua = 10
pair = ["m1", "m2"]
mirror = ["m3", "m4"]
sized_by = "hand, first cut"

# INPUT PAIR
[device.m1]
model = "sg13_lv_pmos"
role = "input pair, diode side"
pins = { d = "n1", g = "inn", s = "tail", b = "vdd" }
w_um = 128.0
l_um = 1.0
ng = 16

[device.m2]
model = "sg13_lv_pmos"
role = "input pair, output side"
pins = { d = "x", g = "inp", s = "tail", b = "vdd" }
w_um = 128.0
l_um = 1.0
ng = 16

# MIRROR LOAD
[device.m3]
model = "sg13_lv_nmos"
role = "mirror load, diode"
pins = { d = "n1", g = "n1", s = "vss", b = "vss" }
w_um = 32.0
l_um = 3.0
ng = 4

[device.m4]
model = "sg13_lv_nmos"
role = "mirror load, output"
pins = { d = "x", g = "n1", s = "vss", b = "vss" }
w_um = 32.0
l_um = 3.0
ng = 4

# BIAS AND SECOND STAGE
[device.m5]
model = "sg13_lv_pmos"
role = "tail current source, 8 units of m8"
pins = { d = "tail", g = "ibias", s = "vdd", b = "vdd" }
w_um = 80.0
l_um = 1.0
ng = 8

[device.m6]
model = "sg13_lv_nmos"
role = "second stage, common source"
pins = { d = "out", g = "x", s = "vss", b = "vss" }
w_um = 96.0
l_um = 2.0
ng = 12

[device.m7]
model = "sg13_lv_pmos"
role = "second-stage current source, 16 units of m8"
pins = { d = "out", g = "ibias", s = "vdd", b = "vdd" }
w_um = 160.0
l_um = 1.0
ng = 16

[device.m8]
model = "sg13_lv_pmos"
role = "bias diode fed by ibias"
pins = { d = "ibias", g = "ibias", s = "vdd", b = "vdd" }
w_um = 10.0
l_um = 1.0
ng = 1

# COMPENSATION
[device.rz]
model = "rppd"
role = "nulling resistor"
pins = { p = "x", m = "nz", body = "vss" }
w_um = 1.0
l_um = 5.0
b = 0

[device.cc]
model = "cap_cmim"
role = "Miller capacitor, top plate on nz"
pins = { plus = "nz", minus = "out" }
w_um = 55.0
l_um = 55.0
