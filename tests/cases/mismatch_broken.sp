* mismatch pair deck with a misspelt device
vdd vdd 0 {vdd}
xa0 ga0 ga0 0 0 sg13_lv_nmoss w=1u l=1u
ia0 0 ga0 2u
xb0 gb0 gb0 0 0 sg13_lv_nmos w=1u l=1u
ib0 0 gb0 2u
.control
op
let offset0 = v(ga0) - v(gb0)
print offset0
.endc
.end
