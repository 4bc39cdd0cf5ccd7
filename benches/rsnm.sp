* RHSP16T read static noise margin

* read bias: read access on (WL low), write access off, bit lines at VDD
xa bl blb wl wwl vdd 0 rhsp16t
xb bl blb wl wwl vdd 0 rhsp16t
vdd vdd 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}
vwl wl 0 0
vwwl wwl 0 0

* break the loop by forcing Q of one cell and QB of the other, with S0 and S1 free;
* the sweep runs over a fraction of VDD, because .dc takes no parameters
vsweep sweep 0 0
ein in 0 sweep 0 {vdd}
vqa xa.q in 0
vqbb xb.qb in 0

.option itl1=200 itl2=100

.control
dc vsweep 0 1 1m
wrdata rsnm.dat v(in) v(xa.qb) v(xb.q) v(xa.s1) v(xa.s0) v(xb.s1) v(xb.s0)
.endc

.end
