* two subcircuits, each with a device XM1
.subckt bias vdd vss ibias
XM1 ibias ibias vdd vdd sg13_lv_pmos w=8.96u l=1u ng=4 m=1
.ends
.subckt miller_ota vdd vss inp inn out ibias
*.PININFO vdd:B vss:B inp:B inn:B out:B ibias:B
XM1 n1 inn tail tail sg13_lv_pmos w=184u l=1u
+ ng=92 m=1
XM2 x inp tail tail sg13_lv_pmos w=184u l=1u ng=92 m=1
XM5 tail ibias vdd vdd sg13_lv_pmos w=35.84u l=1u ng=16 m=1
.ends
