* RHSP16T strike after a write

* Each cell is written from the opposite state at 1 ns and struck later, so that its
* S0 or S1 starts from the level that the write leaves instead of its settled hold level.
* The charge of each strike (charge_<case>, fC) is set by study/strike_after_write.py.
xq blone blbone wl wwl vdd 0 rhsp16t
xs0 blone blbone wl wwl vdd 0 rhsp16t
xqb blzero blbzero wl wwl vdd 0 rhsp16t
xs1 blzero blbzero wl wwl vdd 0 rhsp16t
xpone blone blbone wl wwl vdd 0 rhsp16t
xpzero blzero blbzero wl wwl vdd 0 rhsp16t

* write 1 on one pair of bit lines and 0 on the other, then hold
vdd vdd 0 {vdd}
vblone blone 0 {vdd}
vblbone blbone 0 pwl(0 {vdd} 1n {vdd} 1.02n 0 1.6n 0 1.62n {vdd})
vblzero blzero 0 pwl(0 {vdd} 1n {vdd} 1.02n 0 1.6n 0 1.62n {vdd})
vblbzero blbzero 0 {vdd}
vwl wl 0 pwl(0 {vdd} 1.05n {vdd} 1.07n 0 1.5n 0 1.52n {vdd})
vwwl wwl 0 pwl(0 0 1.05n 0 1.07n {vdd} 1.5n {vdd} 1.52n 0)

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

* start in the opposite state, seeded near its weak levels
.nodeset v(xq.q)=0 v(xq.qb)={0.8*vdd} v(xq.s1)={0.2*vdd} v(xq.s0)={vdd}
.nodeset v(xs0.q)=0 v(xs0.qb)={0.8*vdd} v(xs0.s1)={0.2*vdd} v(xs0.s0)={vdd}
.nodeset v(xpone.q)=0 v(xpone.qb)={0.8*vdd} v(xpone.s1)={0.2*vdd} v(xpone.s0)={vdd}
.nodeset v(xqb.q)={0.8*vdd} v(xqb.qb)=0 v(xqb.s1)={vdd} v(xqb.s0)={0.2*vdd}
.nodeset v(xs1.q)={0.8*vdd} v(xs1.qb)=0 v(xs1.s1)={vdd} v(xs1.s0)={0.2*vdd}
.nodeset v(xpzero.q)={0.8*vdd} v(xpzero.qb)=0 v(xpzero.s1)={vdd} v(xpzero.s0)={0.2*vdd}

.option itl1=200 itl4=50

.control
save all @ifast_q[current] @islow_q[current] @ifast_qb[current] @islow_qb[current]
+ @ifast_s0[current] @islow_s0[current] @ifast_s1[current] @islow_s1[current]
+ @ifast_pone_q[current] @islow_pone_q[current] @ifast_pone_s0[current] @islow_pone_s0[current]
+ @ifast_pzero_qb[current] @islow_pzero_qb[current] @ifast_pzero_s1[current] @islow_pzero_s1[current]
tran 1p 21n 0 10p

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
