* Stand-in miller_ota whose gain is flat for inp from shelf_low to shelf_high and falls
* by fall_db per volt outside them.
.subckt miller_ota vdd vss inp inn out ibias
rbias vdd ibias 10k
bout out vss v = pow(10, ({shelf_db} - {fall_db}*(max({shelf_low} - v(inp), 0) + max(v(inp) - {shelf_high}, 0)))/20)
+ * (v(inp) - v(inn))
.ends
