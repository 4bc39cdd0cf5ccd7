* Sense amplifier BL load by a slow ramp

* BL of xramp rises by 10 mV over 10 ns, BL of xflat stays, both with SAE low
xramp bl blb sae outr outbr vdd 0 sense_amp
xflat blf blb sae outf outbf vdd 0 sense_amp
vdd vdd 0 {vdd}
vbl bl 0 pwl(0 {vdd - 0.03} 2n {vdd - 0.03} 12n {vdd - 0.02} 14n {vdd - 0.02})
vblf blf 0 {vdd - 0.03}
vblb blb 0 {vdd - 0.025}
vsae sae 0 0
.option reltol=1e-5 abstol=1e-16

.control
tran 10p 14n

* the charge that the ramp adds, over the ramp's 10 mV
meas tran q_ramp integ i(vbl) from=2n to=12n
meas tran q_flat integ i(vblf) from=2n to=12n
let c = -(q_ramp - q_flat) / 0.01
let ramp_cin_ff = 1e15 * c
echo "ramp_cin_ff = $&ramp_cin_ff"
.endc

.end
