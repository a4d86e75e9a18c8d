* Stand-in miller_ota whose gain lacks a closing parenthesis
.subckt miller_ota vdd vss inp inn out ibias
rbias vdd ibias 10k
bout out vss v = pow(10, {shelf_db}/20 * (v(inp) - v(inn))
.ends
