* the subcircuit is cut off before its .ends
.subckt miller_ota vdd vss inp inn out ibias
XM1 n1 inn tail tail sg13_lv_pmos w=184u l=1u ng=92 m=1
XM2 x inp tail tail sg13_lv_pmos w=184u l=1u ng=92 m=1
