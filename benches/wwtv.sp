* RHSP16T word-line write-trip voltage

* stored 1 (one) written to 0, stored 0 (zero) written to 1
xone bl1 blb1 wl wwl vdd 0 rhsp16t
xzero bl0 blb0 wl wwl vdd 0 rhsp16t
vdd vdd 0 {vdd}
vbl1 bl1 0 0
vblb1 blb1 0 {vdd}
vbl0 bl0 0 {vdd}
vblb0 blb0 0 0

* complementary ramps over 20 ns from hold (WL high, WWL low)
vwwl wwl 0 pwl(0 0 1n 0 21n {vdd})
vwl wl 0 pwl(0 {vdd} 1n {vdd} 21n 0)

* start from the hold operating point, seeded near the weak levels
.nodeset v(xone.q)={0.8*vdd} v(xone.qb)=0 v(xone.s1)={vdd} v(xone.s0)={0.2*vdd}
.nodeset v(xzero.q)=0 v(xzero.qb)={0.8*vdd} v(xzero.s1)={0.2*vdd} v(xzero.s0)={vdd}

.option itl1=200 itl4=50

.control
tran 10p 40n 0 10p
wrdata wwtv.dat v(vdd) v(wwl) v(xone.q) v(xone.qb) v(xone.s1) v(xone.s0) v(xzero.q) v(xzero.qb) v(xzero.s1) v(xzero.s0)
.endc

.end
