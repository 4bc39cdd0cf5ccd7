* RHSP16T single-event strike

* The charge of each strike (charge_<case>, fC) is set by hoist.seu for every run.
* One cell a case: stored 1 struck at Q or S0, stored 0 at QB or S1, and a pair on each.
xq bl blb wl wwl vdd 0 rhsp16t
xs0 bl blb wl wwl vdd 0 rhsp16t
xqb bl blb wl wwl vdd 0 rhsp16t
xs1 bl blb wl wwl vdd 0 rhsp16t
xpone bl blb wl wwl vdd 0 rhsp16t
xpzero bl blb wl wwl vdd 0 rhsp16t

* hold bias
vdd vdd 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}
vwl wl 0 {vdd}
vwwl wwl 0 0

* Each strike is two EXP sources whose difference is I0 (exp(-t/200p) - exp(-t/50p)), which carries
* I0 x 150 ps. The decay delay is held at 1 s, because EXP otherwise starts it one step after the rise.
.param per_fc={1e-15/150e-12}
.param at=1n

* NMOS diffusion draws charge out of Q and QB
ifast_q xq.q 0 exp(0 {charge_q*per_fc} {at} 50p 1 1)
islow_q 0 xq.q exp(0 {charge_q*per_fc} {at} 200p 1 1)
ifast_qb xqb.qb 0 exp(0 {charge_qb*per_fc} {at} 50p 1 1)
islow_qb 0 xqb.qb exp(0 {charge_qb*per_fc} {at} 200p 1 1)
ifast_pone_q xpone.q 0 exp(0 {charge_pair_one*per_fc} {at} 50p 1 1)
islow_pone_q 0 xpone.q exp(0 {charge_pair_one*per_fc} {at} 200p 1 1)
ifast_pzero_qb xpzero.qb 0 exp(0 {charge_pair_zero*per_fc} {at} 50p 1 1)
islow_pzero_qb 0 xpzero.qb exp(0 {charge_pair_zero*per_fc} {at} 200p 1 1)

* PMOS diffusion drives charge into S0 and S1
ifast_s0 0 xs0.s0 exp(0 {charge_s0*per_fc} {at} 50p 1 1)
islow_s0 xs0.s0 0 exp(0 {charge_s0*per_fc} {at} 200p 1 1)
ifast_s1 0 xs1.s1 exp(0 {charge_s1*per_fc} {at} 50p 1 1)
islow_s1 xs1.s1 0 exp(0 {charge_s1*per_fc} {at} 200p 1 1)
ifast_pone_s0 0 xpone.s0 exp(0 {charge_pair_one*per_fc} {at} 50p 1 1)
islow_pone_s0 xpone.s0 0 exp(0 {charge_pair_one*per_fc} {at} 200p 1 1)
ifast_pzero_s1 0 xpzero.s1 exp(0 {charge_pair_zero*per_fc} {at} 50p 1 1)
islow_pzero_s1 xpzero.s1 0 exp(0 {charge_pair_zero*per_fc} {at} 200p 1 1)

* start from the hold operating point, seeded near the weak levels
.nodeset v(xq.q)={0.8*vdd} v(xq.qb)=0 v(xq.s1)={vdd} v(xq.s0)={0.2*vdd}
.nodeset v(xs0.q)={0.8*vdd} v(xs0.qb)=0 v(xs0.s1)={vdd} v(xs0.s0)={0.2*vdd}
.nodeset v(xpone.q)={0.8*vdd} v(xpone.qb)=0 v(xpone.s1)={vdd} v(xpone.s0)={0.2*vdd}
.nodeset v(xqb.q)=0 v(xqb.qb)={0.8*vdd} v(xqb.s1)={0.2*vdd} v(xqb.s0)={vdd}
.nodeset v(xs1.q)=0 v(xs1.qb)={0.8*vdd} v(xs1.s1)={0.2*vdd} v(xs1.s0)={vdd}
.nodeset v(xpzero.q)=0 v(xpzero.qb)={0.8*vdd} v(xpzero.s1)={0.2*vdd} v(xpzero.s0)={vdd}

* Breakpoints every 20 ps from 0.9 ns to 3 ns hold the step at 10 ps or less through the strike,
* because ngspice restarts at a tenth of the gap after each breakpoint, and let the 20 ns
* recovery run at up to 250 ps a step.
vsteps steps 0 pwl(0 0 0.900n 0 0.920n 1 0.940n 0 0.960n 1 0.980n 0 1.000n 1 1.020n 0
+ 1.040n 1 1.060n 0 1.080n 1 1.100n 0 1.120n 1 1.140n 0 1.160n 1 1.180n 0
+ 1.200n 1 1.220n 0 1.240n 1 1.260n 0 1.280n 1 1.300n 0 1.320n 1 1.340n 0
+ 1.360n 1 1.380n 0 1.400n 1 1.420n 0 1.440n 1 1.460n 0 1.480n 1 1.500n 0
+ 1.520n 1 1.540n 0 1.560n 1 1.580n 0 1.600n 1 1.620n 0 1.640n 1 1.660n 0
+ 1.680n 1 1.700n 0 1.720n 1 1.740n 0 1.760n 1 1.780n 0 1.800n 1 1.820n 0
+ 1.840n 1 1.860n 0 1.880n 1 1.900n 0 1.920n 1 1.940n 0 1.960n 1 1.980n 0
+ 2.000n 1 2.020n 0 2.040n 1 2.060n 0 2.080n 1 2.100n 0 2.120n 1 2.140n 0
+ 2.160n 1 2.180n 0 2.200n 1 2.220n 0 2.240n 1 2.260n 0 2.280n 1 2.300n 0
+ 2.320n 1 2.340n 0 2.360n 1 2.380n 0 2.400n 1 2.420n 0 2.440n 1 2.460n 0
+ 2.480n 1 2.500n 0 2.520n 1 2.540n 0 2.560n 1 2.580n 0 2.600n 1 2.620n 0
+ 2.640n 1 2.660n 0 2.680n 1 2.700n 0 2.720n 1 2.740n 0 2.760n 1 2.780n 0
+ 2.800n 1 2.820n 0 2.840n 1 2.860n 0 2.880n 1 2.900n 0 2.920n 1 2.940n 0
+ 2.960n 1 2.980n 0 3.000n 1)
rsteps steps 0 1meg
.option itl1=200 itl4=50 klu

.control
save all @ifast_q[current] @islow_q[current] @ifast_qb[current] @islow_qb[current]
+ @ifast_s0[current] @islow_s0[current] @ifast_s1[current] @islow_s1[current]
+ @ifast_pone_q[current] @islow_pone_q[current] @ifast_pone_s0[current] @islow_pone_s0[current]
+ @ifast_pzero_qb[current] @islow_pzero_qb[current] @ifast_pzero_s1[current] @islow_pzero_s1[current]
tran 1p 21n 0 250p

* both storage pairs just before the strike and 20 ns after it
let pairs = v(xq.q) - v(xq.qb)
meas tran q_qpair_start find pairs at=0.9n
meas tran q_qpair_end find pairs at=21n
let pairs = v(xq.s1) - v(xq.s0)
meas tran q_spair_start find pairs at=0.9n
meas tran q_spair_end find pairs at=21n
let pairs = v(xs0.q) - v(xs0.qb)
meas tran s0_qpair_start find pairs at=0.9n
meas tran s0_qpair_end find pairs at=21n
let pairs = v(xs0.s1) - v(xs0.s0)
meas tran s0_spair_start find pairs at=0.9n
meas tran s0_spair_end find pairs at=21n
let pairs = v(xqb.q) - v(xqb.qb)
meas tran qb_qpair_start find pairs at=0.9n
meas tran qb_qpair_end find pairs at=21n
let pairs = v(xqb.s1) - v(xqb.s0)
meas tran qb_spair_start find pairs at=0.9n
meas tran qb_spair_end find pairs at=21n
let pairs = v(xs1.q) - v(xs1.qb)
meas tran s1_qpair_start find pairs at=0.9n
meas tran s1_qpair_end find pairs at=21n
let pairs = v(xs1.s1) - v(xs1.s0)
meas tran s1_spair_start find pairs at=0.9n
meas tran s1_spair_end find pairs at=21n
let pairs = v(xpone.q) - v(xpone.qb)
meas tran pair_one_qpair_start find pairs at=0.9n
meas tran pair_one_qpair_end find pairs at=21n
let pairs = v(xpone.s1) - v(xpone.s0)
meas tran pair_one_spair_start find pairs at=0.9n
meas tran pair_one_spair_end find pairs at=21n
let pairs = v(xpzero.q) - v(xpzero.qb)
meas tran pair_zero_qpair_start find pairs at=0.9n
meas tran pair_zero_qpair_end find pairs at=21n
let pairs = v(xpzero.s1) - v(xpzero.s0)
meas tran pair_zero_spair_start find pairs at=0.9n
meas tran pair_zero_spair_end find pairs at=21n

* charge delivered to every struck node
let delivered = integ(@ifast_q[current] - @islow_q[current])
meas tran q_delivered_c find delivered at=21n
let delivered = integ(@ifast_s0[current] - @islow_s0[current])
meas tran s0_delivered_c find delivered at=21n
let delivered = integ(@ifast_qb[current] - @islow_qb[current])
meas tran qb_delivered_c find delivered at=21n
let delivered = integ(@ifast_s1[current] - @islow_s1[current])
meas tran s1_delivered_c find delivered at=21n
let delivered = integ(@ifast_pone_q[current] - @islow_pone_q[current])
meas tran pair_one_q_delivered_c find delivered at=21n
let delivered = integ(@ifast_pone_s0[current] - @islow_pone_s0[current])
meas tran pair_one_s0_delivered_c find delivered at=21n
let delivered = integ(@ifast_pzero_qb[current] - @islow_pzero_qb[current])
meas tran pair_zero_qb_delivered_c find delivered at=21n
let delivered = integ(@ifast_pzero_s1[current] - @islow_pzero_s1[current])
meas tran pair_zero_s1_delivered_c find delivered at=21n
.endc

.end
