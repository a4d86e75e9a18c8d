* Stand-in miller_ota whose output follows a capacitor charged by a clamped current, so
* each edge slews at irise/chold or ifall/chold.
.subckt miller_ota vdd vss inp inn out ibias
rbias vdd ibias 10k
bcharge vss hold i = max(-{ifall}, min({irise}, {gm}*(v(inp) - v(inn))))
chold hold vss {chold}
eout out vss hold vss 1
.ends
