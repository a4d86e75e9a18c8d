* Stand-in miller_ota: two poles in a row, a follower whose output resistance makes a third
* pole with the load, and a capacitance on inn in place of the pair's gates.
.subckt miller_ota vdd vss inp inn out ibias
rbias vdd ibias 10k
cin inn vss {cin}
gfirst vss first inp inn {a0/1meg}
rfirst first vss 1meg
cfirst first vss {1/(2*3.141592653589793*f1*1meg)}
esecond drive vss first vss 1
rsecond drive second 1k
csecond second vss {1/(2*3.141592653589793*f2*1k)}
efollow follower vss second vss 1
rout follower out {rout}
.ends
