* Stand-in miller_ota whose gain is gain_low with the output below mid-supply and gain_high
* above it, after a pole at f1, and whose output is clamped to out_min and out_max.
.subckt miller_ota vdd vss inp inn out ibias
rbias vdd ibias 10k
gfilter vss filtered inp inn 1u
rfilter filtered vss 1meg
cfilter filtered vss {1/(2*3.141592653589793*f1*1meg)}
bout out vss v = max({out_min}, min({out_max}, {vdd/2} + {gain_low}*min(v(filtered), 0) + {gain_high}*max(v(filtered), 0)))
.ends
