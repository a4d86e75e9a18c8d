* Stand-in miller_ota whose charging current lacks a closing parenthesis
.subckt miller_ota vdd vss inp inn out ibias
rbias vdd ibias 10k
bcharge vss hold i = max(-{ifall}, min({irise}, {gm}*(v(inp) - v(inn)))
chold hold vss {chold}
eout out vss hold vss 1
.ends
