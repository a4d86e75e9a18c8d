* XM2 sits on another source node, so XM1 and XM2 are no pair
.subckt miller_ota vdd vss inp inn out ibias
XM1 n1 inn tail tail sg13_lv_pmos w=184u l=1u ng=92 m=1
XM2 x inp tail2 tail2 sg13_lv_pmos w=184u l=1u ng=92 m=1
.ends
