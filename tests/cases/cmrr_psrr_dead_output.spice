* Stand-in miller_ota whose output is held by a fixed source, so it carries no AC at all.
.subckt miller_ota vdd vss inp inn out ibias
rbias vdd ibias 10k
vfixed out vss {vcm}
.ends
