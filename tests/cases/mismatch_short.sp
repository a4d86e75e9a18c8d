* mismatch deck of two pairs that prints the offset of one
vdd vdd 0 {vdd}
xa0 ga0 ga0 0 0 sg13_lv_nmos w=1u l=1u
ia0 0 ga0 2u
xb0 gb0 gb0 0 0 sg13_lv_nmos w=1u l=1u
ib0 0 gb0 2u
xa1 ga1 ga1 0 0 sg13_lv_nmos w=1u l=1u
ia1 0 ga1 2u
xb1 gb1 gb1 0 0 sg13_lv_nmos w=1u l=1u
ib1 0 gb1 2u
.control
op
let offset0 = v(ga0) - v(gb0)
print offset0
.endc
.end
