* RHSP16T write access time

* stored 1 (one) written to 0, stored 0 (zero) written to 1
xone bl1 blb1 wl wwl vdd 0 rhsp16t
xzero bl0 blb0 wl wwl vdd 0 rhsp16t
vdd vdd 0 {vdd}
vbl1 bl1 0 0
vblb1 blb1 0 {vdd}
vbl0 bl0 0 {vdd}
vblb0 blb0 0 0

* raise WWL and drop WL together at 0.2 ns with 50 ps edges
vwwl wwl 0 pwl(0 0 0.2n 0 0.25n {vdd})
vwl wl 0 pwl(0 {vdd} 0.2n {vdd} 0.25n 0)

* start from the hold operating point, seeded near the weak levels
.nodeset v(xone.q)={0.8*vdd} v(xone.qb)=0 v(xone.s1)={vdd} v(xone.s0)={0.2*vdd}
.nodeset v(xzero.q)=0 v(xzero.qb)={0.8*vdd} v(xzero.s1)={0.2*vdd} v(xzero.s0)={vdd}

.option itl1=200 itl4=50

.control
tran 1p 3n 0 1p
wrdata wat.dat v(vdd) v(wwl) v(xone.q) v(xone.qb) v(xone.s1) v(xone.s0) v(xzero.q) v(xzero.qb) v(xzero.s1) v(xzero.s0)
.endc

.end
