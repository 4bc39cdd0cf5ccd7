* Latch sense amplifier load on BL

* bit lines 25 mV below VDD with SAE low, as while a read develops its split
xsa bl blb sae out outb vdd 0 sense_amp
vdd vdd 0 {vdd}
vbl bl 0 dc {vdd - 0.025} ac 1
vblb blb 0 {vdd - 0.025}
vsae sae 0 0

.control
ac lin 1 100meg 100meg

* the source delivers -i(vbl) into the amplifier
let cin = -imag(i(vbl)) / (2 * pi * 100e6)
let cin_ff = 1e15 * real(cin)
if cin_ff le 0
  echo "input_cap: BL does not load the source capacitively ($&cin_ff fF)"
  quit 3
end
echo "cin_ff = $&cin_ff"
.endc

.end
