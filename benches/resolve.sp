* Latch sense amplifier resolving a 50 mV split

* BL at VDD and BLB 50 mV below it for the first decision (SAE rises at 1 ns),
* then the other way round for the second (SAE rises at 3.5 ns)
xsa bl blb sae out outb vdd 0 sense_amp
vdd vdd 0 {vdd}
vbl bl 0 pwl(0 {vdd} 2.6n {vdd} 2.65n {vdd - 0.05})
vblb blb 0 pwl(0 {vdd - 0.05} 2.6n {vdd - 0.05} 2.65n {vdd})
vsae sae 0 pwl(0 0 0.975n 0 1.025n {vdd} 2.475n {vdd} 2.525n 0 3.475n 0 3.525n {vdd})
cout out 0 5f
coutb outb 0 5f

* interp keeps the data to one row each 2 ps
.option itl1=200 itl4=50 interp

.control
tran 2p 5n
wrdata resolve.dat v(vdd) v(sae) v(bl) v(blb) v(out) v(outb)
.endc

.end
