* Stand-in miller_ota that draws its bias and never drives out.
.subckt miller_ota vdd vss inp inn out ibias
rbias vdd ibias 10k
.ends
