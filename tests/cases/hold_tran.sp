* RHSP16T hold power from the transient average

xone bl1 blb1 wl wwl vdd1 0 rhsp16t
xzero bl0 blb0 wl wwl vdd0 0 rhsp16t

vdd1 vdd1 0 {vdd}
vbl1 bl1 0 {vdd}
vblb1 blb1 0 {vdd}
vdd0 vdd0 0 {vdd}
vbl0 bl0 0 {vdd}
vblb0 blb0 0 {vdd}
vwl wl 0 {vdd}
vwwl wwl 0 0

* start from the levels of the hold operating point
.ic v(xone.q)={q_one} v(xone.qb)={qb_one} v(xone.s1)={s1_one} v(xone.s0)={s0_one}
.ic v(xzero.q)={q_zero} v(xzero.qb)={qb_zero} v(xzero.s1)={s1_zero} v(xzero.s0)={s0_zero}

.tran 0.1n 200n

.control
run

* average the power of each cell after a 20 ns settle
let power_one = -v(vdd1) * (i(vdd1) + i(vbl1) + i(vblb1)) * 1e9
let power_zero = -v(vdd0) * (i(vdd0) + i(vbl0) + i(vblb0)) * 1e9
meas tran tran_one_nw avg power_one from=20n to=200n
meas tran tran_zero_nw avg power_zero from=20n to=200n
echo "tran_one_nw = $&tran_one_nw"
echo "tran_zero_nw = $&tran_zero_nw"
.endc

.end
