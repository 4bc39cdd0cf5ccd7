# Timing and run time of the 8x8 array

SAE follows RSEL by a fixed sense-enable delay, set in `benches/make_pattern.py`. That delay is a
timing requirement of the array, because the word line, its driver and the periphery on the bit line
all add to the cell's own read access. This file gives the runs that first set it at 170 ps from
the 1.2 V corners, and the choices that keep the pattern's runs short enough for CI. The supply
crossings then set it again at 270 ps, with SAE high for 0.85 ns in a 1.4 ns cycle, as the last
section says.

## Sense-enable delay

The pattern bench measures, on every read, the time from RSEL at VDD/2 to the first 50 mV of split
between BL and BLB, and prints the largest as `split_delay_ps`. The extracted figures below come
from `signoff run signoff/sram8x8.toml` on the tree of commit 4dded82 (2026-12-24, each corner on
its own core), and the schematic ones from the CI run of 2026-12-23 at commit 90c6f31.

| corner | tt_27 | ss_m55 | ff_125 | sf_125 | fs_m55 |
|---|---|---|---|---|---|
| RSEL to a 50 mV split, extracted (ps) | 90.5 | 115.3 | 71.9 | 90.2 | 86.8 |
| RSEL to a 50 mV split, schematic (ps) | 49.3 | 63.2 | 41.8 | 51.3 | 49.0 |
| least split at sense enable, extracted (mV) | 188.3 | 135.3 | 249.7 | 197.3 | 185.4 |
| pattern run on one core, extracted (s) | 207 | 190 | 204 | 196 | 200 |

The word-line wire and the bit-line wiring add 27 to 52 ps at every corner. The sense-enable delay
is the largest extracted figure (115.3 ps at ss_m55) plus 50 ps of margin for skew between SAE and
the select lines across the array, rounded up to 170 ps. At 170 ps the least split at sense enable
over all reads is 135.3 mV (ss_m55), and every bit is read with both outputs past their thresholds.

On the schematic the sense-enable delay was 120 ps. With 120 ps, the first runs on the extracted
array (2026-12-24, before the delay was changed, not committed) read 30 wrong bits at sf_125, where
columns 0 and 7 left their high output at 1.071 V to 1.077 V, just under 0.9 VDD, at the end of
sense enable, and the least split at ss_m55 was 61.1 mV. The delay was therefore set again from the
extracted figures.

The extracted array also holds the strikes at fs_m55 that flip every struck Q and QB of the
schematic (64 wrong bits there), because the Metal2 tracks on S0 and S1 hold the cell after an
access (`study/strike_after_write.md`). The run named above read 0 wrong bits of 256 at every
corner.

## Over the supply range

The delay above was taken at 1.2 V. On the extracted array at 1.08 V with the 1 ns cycle, 170 ps
delay and 0.55 ns of sense enable, the pattern read 240 to 256 wrong bits at every pattern corner
(`study/crossings_sram8x8.md`). At ss_m55 the split takes up to 205.7 ps to reach 50 mV, and at
1.08 V the latch outputs take 390 to 730 ps after SAE to pass 0.9 and 0.1 VDD, so sense enable
ended before they were decided. The delay is now 270 ps, at least 50 ps after the largest split
delay from 1.08 V to 1.32 V. SAE stays high for 0.85 ns, which covers the slowest settling (730 ps
at ss_125 and 1.08 V) with 120 ps to spare, and the read cycle grows to 1.4 ns so that precharge
keeps its 0.2 ns. The pattern's figures at the three supplies are in the crossings
study, and the sign-off figures at 1.2 V in the datasheet.

## Extraction with capacitance only

The array is extracted with capacitance only (`parasitics = "c"`). With "rc" the extracted netlist
holds 8541 resistors and 24398 capacitors, against 6622 capacitors with "c", and the pattern at
tt_27 had not finished when signoff stopped it at its 30 minute limit (`signoff sim` of a copy of
the configuration with "rc", 2026-12-24), against 207 s with "c". Ten such runs do not fit in CI.

## Solver and time step

The pattern deck solves with KLU and lets the time step grow to 250 ps between breakpoints. The runs
of 2026-12-24 with the earlier 120 ps sense-enable delay, each on one core, were:

| corner | solver, longest step | run time (s) | least split (mV) | split delay (ps) |
|---|---|---|---|---|
| ss_m55 | Sparse (the kit's default), 50 ps | 862 | 61.052 | 113.96 |
| ss_m55 | KLU, 50 ps | 243 | 61.052 | 113.96 |
| ss_m55 | KLU, 250 ps | 208 | 61.052 | 113.96 |
| ff_125 | Sparse, 50 ps | 300 | 162.354 | 71.89 |
| ff_125 | KLU, 50 ps | 235 | 162.354 | 71.89 |

The Sparse runs are `signoff sim` runs of the drawn array before the change, and the KLU runs are
copies of their decks with only the option and the step changed (not committed). The kit's
`.spiceinit` leaves KLU off because it does not yet serve every simulation, so the agreement above
is the reason it is used here.

## Swapped column

The planted fault `swapped_column` places column 3's sense amplifier mirrored about its own axis,
so BL reaches its BLB input and BLB its BL input. The pattern then reads the 32 bits of column 3
wrong at tt_27 (`signoff sim` of the faulty drawing, 2026-12-24), and signoff counted the fault
caught at every corner of the sign-off run on the tree of commit 4dded82.
