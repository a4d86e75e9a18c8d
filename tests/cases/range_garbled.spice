* Stand-in miller_ota whose output source lacks its value
.subckt miller_ota vdd vss inp inn out ibias
rbias vdd ibias 10k
bout out vss v =
.ends
