* the line of XM2 has lost its source, body and model
.subckt miller_ota vdd vss inp inn out ibias
XM1 n1 inn tail tail sg13_lv_pmos w=184u l=1u ng=92 m=1
XM2 x inp w=184u l=1u ng=92 m=1
.ends
