* Stand-in miller_ota whose gain is the root of a negative number, so no operating point is found.
.subckt miller_ota vdd vss inp inn out ibias
rbias vdd ibias 10k
bout out vss v = sqrt(-1 - v(inp)) * (v(inp) - v(inn))
.ends
