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

* Breakpoints every 25 ps from 0.9 ns to 3 ns hold the step near 10 ps through the strike,
* because ngspice restarts at a tenth of the gap after each breakpoint, and let the 20 ns
* recovery run at up to 250 ps a step.
vsteps steps 0 pwl(0 0 0.900n 0 0.925n 1 0.950n 0 0.975n 1 1.000n 0 1.025n 1 1.050n 0
+ 1.075n 1 1.100n 0 1.125n 1 1.150n 0 1.175n 1 1.200n 0 1.225n 1 1.250n 0
+ 1.275n 1 1.300n 0 1.325n 1 1.350n 0 1.375n 1 1.400n 0 1.425n 1 1.450n 0
+ 1.475n 1 1.500n 0 1.525n 1 1.550n 0 1.575n 1 1.600n 0 1.625n 1 1.650n 0
+ 1.675n 1 1.700n 0 1.725n 1 1.750n 0 1.775n 1 1.800n 0 1.825n 1 1.850n 0
+ 1.875n 1 1.900n 0 1.925n 1 1.950n 0 1.975n 1 2.000n 0 2.025n 1 2.050n 0
+ 2.075n 1 2.100n 0 2.125n 1 2.150n 0 2.175n 1 2.200n 0 2.225n 1 2.250n 0
+ 2.275n 1 2.300n 0 2.325n 1 2.350n 0 2.375n 1 2.400n 0 2.425n 1 2.450n 0
+ 2.475n 1 2.500n 0 2.525n 1 2.550n 0 2.575n 1 2.600n 0 2.625n 1 2.650n 0
+ 2.675n 1 2.700n 0 2.725n 1 2.750n 0 2.775n 1 2.800n 0 2.825n 1 2.850n 0
+ 2.875n 1 2.900n 0 2.925n 1 2.950n 0 2.975n 1 3.000n 0)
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
