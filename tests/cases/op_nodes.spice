* Stand-in miller_ota with a fixed supply draw and a follower for an output.
.subckt miller_ota vdd vss inp inn out ibias
rbias vdd ibias 10k
idraw vdd vss {draw}
eout out vss inp vss 1
.ends
