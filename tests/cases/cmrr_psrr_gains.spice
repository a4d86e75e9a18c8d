* Stand-in miller_ota: differential, common-mode and supply gains summed into one pole,
* then a follower and an output resistance that makes a second pole with the load.
.subckt miller_ota vdd vss inp inn out ibias
rbias vdd ibias 10k
bsum vss sum i = {1/1meg}*({a0}*(v(inp)-v(inn)) + {acm}*((v(inp)+v(inn))/2 - {vcm}) + {add}*(v(vdd,vss) - {vdd}))
rsum sum vss 1meg
csum sum vss {1/(2*3.141592653589793*f1*1meg)}
efollow drive vss sum vss 1
rout drive out {rout}
.ends
