* RHSP16T write-trip voltage from a DC sweep of the word lines

xone bl1 blb1 wl wwl vdd 0 rhsp16t
xzero bl0 blb0 wl wwl vdd 0 rhsp16t
vdd vdd 0 {vdd}
vbl1 bl1 0 0
vblb1 blb1 0 {vdd}
vbl0 bl0 0 {vdd}
vblb0 blb0 0 0

* WWL at a fraction of VDD and WL at the rest, so both move as on the ramp
vsweep sweep 0 0
ewwl wwl 0 sweep 0 {vdd}
ewl wl 0 vdd wwl 1

* start from the hold state at the first point
.nodeset v(xone.q)={0.8*vdd} v(xone.qb)=0 v(xone.s1)={vdd} v(xone.s0)={0.2*vdd}
.nodeset v(xzero.q)=0 v(xzero.qb)={0.8*vdd} v(xzero.s1)={0.2*vdd} v(xzero.s0)={vdd}

.option itl1=200 itl2=100

.control
dc vsweep 0 1 0.5m

* find where each pair of nodes crosses, as a fraction of VDD on WWL
meas dc q_one when v(xone.q)=v(xone.qb) cross=1
meas dc s_one when v(xone.s1)=v(xone.s0) cross=1
meas dc q_zero when v(xzero.q)=v(xzero.qb) cross=1
meas dc s_zero when v(xzero.s1)=v(xzero.s0) cross=1

* take the later crossing of each direction
let top = v(vdd)[0]
let last_one = q_one
if s_one gt q_one
  let last_one = s_one
end
let last_zero = q_zero
if s_zero gt q_zero
  let last_zero = s_zero
end
let dc_one_mv = (1 - last_one) * top * 1000
let dc_zero_mv = (1 - last_zero) * top * 1000
echo "wwtv_dc_one_mv = $&dc_one_mv"
echo "wwtv_dc_zero_mv = $&dc_zero_mv"
.endc

.end
