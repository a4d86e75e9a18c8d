* Stand-in miller_ota without its ibias port.
.subckt miller_ota vdd vss inp inn out
bsum vss sum i = {1/1meg}*({a0}*(v(inp)-v(inn)) + {acm}*((v(inp)+v(inn))/2 - {vcm}) + {add}*(v(vdd,vss) - {vdd}))
rsum sum vss 1meg
csum sum vss {1/(2*3.141592653589793*f1*1meg)}
efollow drive vss sum vss 1
rout drive out {rout}
.ends
