* Stand-in miller_ota whose gain is flat while out lies from shelf_low to shelf_high and
* falls by fall_db per volt outside them. The gain reads out through a low-pass far below
* 1 Hz, so it follows the operating point and not the probe's ripple.
.subckt miller_ota vdd vss inp inn out ibias
rbias vdd ibias 10k
eseen seen vss out vss 1
rlow seen slow 1meg
clow slow vss 1
bout out vss v = pow(10, ({shelf_db} - {fall_db}*(max({shelf_low} - v(slow), 0) + max(v(slow) - {shelf_high}, 0)))/20)
+ * (v(inp) - v(inn))
.ends
