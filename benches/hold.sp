* RHSP16T hold power

* stored 1 (one) and stored 0 (zero), each on its own supply and bit lines
xone bl1 blb1 wl wwl vdd1 0 rhsp16t
xzero bl0 blb0 wl wwl vdd0 0 rhsp16t

vdd1 vdd1 0 {vdd}
vbl1 bl1 0 {vdd}
vblb1 blb1 0 {vdd}
vdd0 vdd0 0 {vdd}
vbl0 bl0 0 {vdd}
vblb0 blb0 0 {vdd}

* hold bias: read access off (WL high), write access off (WWL low)
vwl wl 0 {vdd}
vwwl wwl 0 0

* seed each cell near its own levels, with Q at a weak 1 and S0 at a weak 0
* Seeds at the rails land in the opposite state at ss_m55, ss_125 and ff_125,
* and .ic would not reach the operating point at all.
.nodeset v(xone.q)={0.8*vdd} v(xone.qb)=0 v(xone.s1)={vdd} v(xone.s0)={0.2*vdd}
.nodeset v(xzero.q)=0 v(xzero.qb)={0.8*vdd} v(xzero.s1)={0.2*vdd} v(xzero.s0)={vdd}

.option itl1=200

.control
op

* check each cell against the expected side of VDD/2
let half = v(vdd1) / 2
let wrong_one = (v(xone.q) lt half) + (v(xone.qb) gt half) + (v(xone.s1) lt half) + (v(xone.s0) gt half)
let wrong_zero = (v(xzero.q) gt half) + (v(xzero.qb) lt half) + (v(xzero.s1) gt half) + (v(xzero.s0) lt half)
if wrong_one + wrong_zero gt 0
  echo "hold: cell not in its stored state"
  print v(xone.q) v(xone.qb) v(xone.s1) v(xone.s0) v(xzero.q) v(xzero.qb) v(xzero.s1) v(xzero.s0)
  quit 3
end

* sum supply and bit-line currents drawn by each cell
let p_one = -v(vdd1) * (i(vdd1) + i(vbl1) + i(vblb1)) * 1e9
let p_zero = -v(vdd0) * (i(vdd0) + i(vbl0) + i(vblb0)) * 1e9
let p_max = p_one
if p_zero gt p_one
  let p_max = p_zero
end

echo "q_one_v = $&v(xone.q)"
echo "qb_one_v = $&v(xone.qb)"
echo "s1_one_v = $&v(xone.s1)"
echo "s0_one_v = $&v(xone.s0)"
echo "q_zero_v = $&v(xzero.q)"
echo "qb_zero_v = $&v(xzero.qb)"
echo "s1_zero_v = $&v(xzero.s1)"
echo "s0_zero_v = $&v(xzero.s0)"
echo "hold_power_one_nw = $&p_one"
echo "hold_power_zero_nw = $&p_zero"
echo "hold_power_nw = $&p_max"
.endc

.end
