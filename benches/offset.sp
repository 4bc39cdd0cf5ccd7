* Latch sense amplifier input offset

* one mismatch sample; the bit lines sit about a level 25 mV below VDD,
* split by split_mv (BL minus BLB); SAE rises at 0.5 ns, and the outputs must lie
* half a supply apart 2.5 ns later
xsa bl blb sae out outb vdd 0 sense_amp
vdd vdd 0 {vdd}
.param split_mv=0
vbl bl 0 {vdd - 0.025 + split_mv / 2000}
vblb blb 0 {vdd - 0.025 - split_mv / 2000}
vsae sae 0 pwl(0 0 0.5n 0 0.55n {vdd})
cout out 0 5f
coutb outb 0 5f

* Tighten the tolerances, because near the offset the decision hangs on a fraction of a millivolt.
.option reltol=1e-5 vntol=1e-7 abstol=1e-14 itl1=200 itl4=50

.control
* bisect the split between -200 and 200 mV, after checking the decision at both ends
let low = -200
let high = 200
let tries = 0
let done = 0
while done = 0
  if tries = 0
    let split = low
  else
    if tries = 1
      let split = high
    else
      let split = (low + high) / 2
    end
  end
  alterparam split_mv = $&split
  reset
  tran 5p 3n

  * read the decision at the end of evaluation
  let last = length(time) - 1
  let top = v(vdd)[last]
  let out_end = v(out)[last]
  let outb_end = v(outb)[last]
  let decision = -1
  if out_end - outb_end gt 0.5 * top
    let decision = 1
  end
  if outb_end - out_end gt 0.5 * top
    let decision = 0
  end

  * keep the decision in variables, because the run's vectors go with its plot
  set decided = "$&decision"
  set out_level = "$&out_end"
  set outb_level = "$&outb_end"
  destroy all
  if $decided lt 0
    echo "offset: no decision at a split of $&split mV (OUT $out_level V, OUTB $outb_level V)"
    quit 3
  end

  * OUT must be low at the lower end and high at the upper end
  if tries = 0 and $decided = 1
    echo "offset: OUT is already high at $&split mV, the decision does not flip inside the range"
    quit 3
  end
  if tries = 1 and $decided = 0
    echo "offset: OUT is still low at $&split mV, the decision does not flip inside the range"
    quit 3
  end
  if tries ge 2
    if $decided = 1
      let high = split
    else
      let low = split
    end
  end
  let tries = tries + 1
  if tries ge 2 and high - low le 0.5
    let done = 1
  end
end

let offset = (low + high) / 2
echo "offset_low_mv = $&low"
echo "offset_high_mv = $&high"
echo "offset_runs = $&tries"
echo "offset_mv = $&offset"
.endc

.end
