* Latch sense amplifier offset by a stepped split

* one mismatch sample; the split (BL minus BLB) steps by 0.5 mV from -100 mV to
* 100 mV at each 2 ns cycle, while SAE is low, about a level 25 mV below VDD
xsa bl blb sae out outb vdd 0 sense_amp
vdd vdd 0 {vdd}
bsplit split 0 v = -0.1 + 0.0005 * floor(time / 2n + 1e-6)
ebl bl 0 vol = '{vdd - 0.025} + v(split) / 2'
eblb blb 0 vol = '{vdd - 0.025} - v(split) / 2'
vsae sae 0 pulse(0 {vdd} 0.975n 50p 50p 0.925n 2n)
cout out 0 5f
coutb outb 0 5f

* Use the offset bench's tolerances, so that both methods resolve the same fraction of a millivolt.
* interp keeps the data to one row each 0.1 ns.
.option reltol=1e-5 vntol=1e-7 abstol=1e-14 itl1=200 itl4=50 interp

.control
tran 0.1n 802n
wrdata offset_steps.dat v(vdd) v(split) v(sae) v(out) v(outb)
.endc

.end
