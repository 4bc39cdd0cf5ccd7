* RHSP16T pair strike swept in 0.5 fC steps

* stored 1 struck at Q and S0, stored 0 at QB and S1, the same charge on each node
xpone bl blb wl wwl vdd 0 rhsp16t
xpzero bl blb wl wwl vdd 0 rhsp16t
vdd vdd 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}
vwl wl 0 {vdd}
vwwl wwl 0 0

.param charge=0
.param peak={charge*1e-15/150e-12}
ifast_q xpone.q 0 exp(0 {peak} 1n 50p 1 1)
islow_q 0 xpone.q exp(0 {peak} 1n 200p 1 1)
ifast_s0 0 xpone.s0 exp(0 {peak} 1n 50p 1 1)
islow_s0 xpone.s0 0 exp(0 {peak} 1n 200p 1 1)
ifast_qb xpzero.qb 0 exp(0 {peak} 1n 50p 1 1)
islow_qb 0 xpzero.qb exp(0 {peak} 1n 200p 1 1)
ifast_s1 0 xpzero.s1 exp(0 {peak} 1n 50p 1 1)
islow_s1 xpzero.s1 0 exp(0 {peak} 1n 200p 1 1)

.nodeset v(xpone.q)={0.8*vdd} v(xpone.qb)=0 v(xpone.s1)={vdd} v(xpone.s0)={0.2*vdd}
.nodeset v(xpzero.q)=0 v(xpzero.qb)={0.8*vdd} v(xpzero.s1)={0.2*vdd} v(xpzero.s0)={vdd}
.option itl1=200 itl4=50

.control
let held_one = -1
let held_zero = -1
let upset_one = 0
let upset_zero = 0
let late_one = 0
let late_zero = 0
let step = 0
while step le 40
  let charge = step * 0.5
  alterparam charge = $&charge
  reset
  tran 1p 21n 0 10p

  * read both pairs 20 ns after the strike
  meas tran q_one find v(xpone.q) at=21n
  meas tran qb_one find v(xpone.qb) at=21n
  meas tran s1_one find v(xpone.s1) at=21n
  meas tran s0_one find v(xpone.s0) at=21n
  meas tran q_zero find v(xpzero.q) at=21n
  meas tran qb_zero find v(xpzero.qb) at=21n
  meas tran s1_zero find v(xpzero.s1) at=21n
  meas tran s0_zero find v(xpzero.s0) at=21n
  let flip_one = (q_one lt qb_one) + (s1_one lt s0_one)
  let flip_zero = (q_zero gt qb_zero) + (s1_zero gt s0_zero)
  echo "step $&charge fC: stored 1 flips $&flip_one, stored 0 flips $&flip_zero"

  * keep the last charge held before the first upset, and count holds after it
  if flip_one gt 0
    let upset_one = 1
  else
    if upset_one eq 0
      let held_one = charge
    else
      let late_one = late_one + 1
    end
  end
  if flip_zero gt 0
    let upset_zero = 1
  else
    if upset_zero eq 0
      let held_zero = charge
    else
      let late_zero = late_zero + 1
    end
  end
  let step = step + 1
end
echo "sweep_pair_one_fc = $&held_one"
echo "sweep_pair_zero_fc = $&held_zero"
echo "sweep_upset_one = $&upset_one"
echo "sweep_upset_zero = $&upset_zero"
echo "sweep_late_holds_one = $&late_one"
echo "sweep_late_holds_zero = $&late_zero"
.endc

.end
