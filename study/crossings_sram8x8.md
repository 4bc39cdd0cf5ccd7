# Supply crossings of the 8x8 array

The array's rows are held at the corners' 1.2 V. This study runs the pattern and the short column
read on the extracted array at 1.08 V and 1.32 V at the five pattern corners, and at the four
passive crossings at 1.08 V, 1.2 V and 1.32 V, with the project's own benches and rows. Every row
of both benches is judged at every point. Each run prints the wrong bits, the least split at sense
enable over all reads, the delay from RSEL to a 50 mV split, and the time from SAE to settled
outputs (`settle_ps`, the last entry of both latch outputs past 0.9 and 0.1 VDD before SAE falls).

## Running the study

Build the array and run the study from the repository root:

```
make venv netlist layout
study/crossings.py sram8x8 --jobs 8
```

The script is the one described in `study/crossings.md`, with the block given first. The passive
crossings come from `study/crossings/sram8x8_passive.toml`. The summary is written to
`build/study/crossings/sram8x8/summary.json`, and `study/crossings.py sram8x8 --table` prints the
tables below from it.

## With the 1.2 V timing

The array first ran with the timing set from the 1.2 V corners in `study/array_timing.md`: a 1 ns
cycle, SAE 170 ps after RSEL and high for 0.55 ns. The pattern ran with `study/crossings.py sram8x8
--jobs 4 --corners tt_27,ss_m55,ff_125,sf_125,fs_m55` on 2026-12-25, in a copy of the tree of commit
3e1b458 with the study's script and the `rshunt=1e12` option in the deck. It made 10 runs in 381 s
(1269 s of CPU). The short column read ran the same way with `--benches column_read` (10 runs in
108 s, 204 s of CPU). The copy had no Git folder, so its summaries hold no commit. The layout was
the drawing with sha256 bc4d035c1c1e used below.

| corner | wrong bits at 1.08 V (of 256) | wrong bits at 1.32 V (of 256) | least split at 1.08 V (mV) | least split at 1.32 V (mV) | RSEL to 50 mV at 1.08 V (ps) | RSEL to 50 mV at 1.32 V (ps) |
|---|---|---|---|---|---|---|
| tt_27 | 240 | 0 | 125.1 | 253.5 | 118.5 | 74.8 |
| ss_m55 | 256 | 0 | 39.3 | 201.1 | 184.2 | 90.7 |
| ff_125 | 240 | 0 | 187.1 | 310.8 | 87.3 | 61.9 |
| sf_125 | 242 | 0 | 131.8 | 257.7 | 118.1 | 77.5 |
| fs_m55 | 240 | 0 | 116.6 | 247.6 | 119.9 | 72.4 |

| corner | wrong bits at 1.08 V (of 16) | wrong bits at 1.32 V (of 16) | least split at 1.08 V (mV) | least split at 1.32 V (mV) | RSEL to 50 mV at 1.08 V (ps) | RSEL to 50 mV at 1.32 V (ps) |
|---|---|---|---|---|---|---|
| tt_27 | 0 | 0 | 110.1 | 250.6 | 122.9 | 71.6 |
| ss_m55 | 16 | 0 | 37.4 | 190.2 | 187.6 | 85.8 |
| ff_125 | 0 | 0 | 178.6 | 303.4 | 89.0 | 62.0 |
| sf_125 | 16 | 0 | 120.9 | 251.2 | 121.4 | 75.3 |
| fs_m55 | 0 | 0 | 106.9 | 246.2 | 123.0 | 69.2 |

At 1.08 V the pattern read nearly every bit wrong at every corner. Every wrong bit has an output
still between 0.1 and 0.9 VDD when SAE falls (at sf_125 the high side ends at 0.925 to 0.976 V
against the 0.972 V needed), so the latch had not settled in 0.55 ns. At ss_m55 the split also
needs up to 184 ps to reach 50 mV, after the 170 ps delay, so 38 bits there are also below the
50 mV split, the least being 39.3 mV. At 1.32 V every bit was read right. These counts were taken
from the runs' data by a scratch script with `hoist.pattern`.

## Mend

The read timing was taken again over the whole supply range, in `benches/make_pattern.py`:

| quantity | 1.2 V timing | now |
|---|---|---|
| SAE after RSEL | 170 ps | 270 ps |
| SAE high | 0.55 ns | 0.85 ns |
| cycle | 1 ns | 1.4 ns |
| precharge off during a read | 0.05 to 0.85 ns | 0.05 to 1.25 ns |

The delay is the largest RSEL-to-50 mV delay of the short column read at 1.08 V, 210.6 ps at
ss_m55 in a scratch run of the candidate timings on 2026-12-25 (with the `rshunt` option that the
decks then had), plus 50 ps, rounded up to 270 ps. Without the option the same figure is 205.7 ps,
so 270 ps keeps 64 ps of margin. The SAE width covers the slowest settling, 730 ps at ss_125 and
1.08 V on the short column read, with 120 ps to spare. The cycle grows so that precharge is still on
for 0.2 ns after each read, from 1.25 ns to 0.05 ns into the next cycle, as before. Writes keep their times within the cycle. The
datasheet's timing table and `study/array_timing.md` follow this change.

The decks also no longer set `rshunt`. It had been added to get ss_m55 at 1.08 V past a time step
too small on a cell's ND node with the 1 ns cycle. With the 1.4 ns cycle it stopped the run at
fs_m55 and 1.08 V the same way, at 26.45 ns on the ND node of row 1, column 2, and without it every
run of the study below converged.

## Results with the mended timing

The tables were printed by `study/crossings.py sram8x8 --table` from the run of 2026-12-25,
`taskset -c 0-7 .venv/bin/python study/crossings.py sram8x8 --jobs 8`, at commit 03f7ece, layout
sha256 bc4d035c1c1e. The run made 44 sims in 376 s of wall time and 2948 s of CPU time, on an
8-core machine with nothing else running.

| corner | wrong bits at 1.08 V (of 256) | wrong bits at 1.32 V (of 256) | least split at 1.08 V (mV) | least split at 1.32 V (mV) | RSEL to 50 mV at 1.08 V (ps) | RSEL to 50 mV at 1.32 V (ps) | SAE to settled at 1.08 V (ps) | SAE to settled at 1.32 V (ps) |
|---|---|---|---|---|---|---|---|---|
| tt_27 | 0 | 0 | 206.0 | 368.6 | 120.1 | 71.8 | 500 | 350 |
| ss_m55 | 0 | 0 | 85.5 | 306.8 | 202.1 | 85.9 | 630 | 370 |
| ff_125 | 0 | 0 | 274.7 | 430.9 | 87.3 | 61.6 | 470 | 350 |
| sf_125 | 0 | 0 | 225.3 | 380.2 | 120.6 | 75.1 | 540 | 390 |
| fs_m55 | 0 | 0 | 83.0 | 356.1 | 189.3 | 69.0 | 570 | 330 |

| corner | supply (V) | wrong bits (of 256) | least split (mV) | RSEL to 50 mV (ps) | SAE to settled (ps) |
|---|---|---|---|---|---|
| ss_m55_bcs | 1.08 | 0 | 85.5 | 202.1 | 630 |
| ss_m55_bcs | 1.2 | 0 | 217.3 | 115.8 | 450 |
| ss_m55_bcs | 1.32 | 0 | 306.8 | 85.9 | 370 |
| ss_125_bcs | 1.08 | 0 | 162.0 | 152.4 | 680 |
| ss_125_bcs | 1.2 | 0 | 229.2 | 119.6 | 560 |
| ss_125_bcs | 1.32 | 0 | 300.2 | 96.6 | 480 |
| ff_m55_wcs | 1.08 | 0 | 259.3 | 90.1 | 390 |
| ff_m55_wcs | 1.2 | 0 | 348.5 | 70.2 | 320 |
| ff_m55_wcs | 1.32 | 0 | 431.3 | 56.1 | 270 |
| ff_125_wcs | 1.08 | 0 | 274.7 | 87.3 | 470 |
| ff_125_wcs | 1.2 | 0 | 352.4 | 71.5 | 400 |
| ff_125_wcs | 1.32 | 0 | 430.9 | 61.6 | 350 |

| corner | wrong bits at 1.08 V (of 16) | wrong bits at 1.32 V (of 16) | least split at 1.08 V (mV) | least split at 1.32 V (mV) | RSEL to 50 mV at 1.08 V (ps) | RSEL to 50 mV at 1.32 V (ps) | SAE to settled at 1.08 V (ps) | SAE to settled at 1.32 V (ps) |
|---|---|---|---|---|---|---|---|---|
| tt_27 | 0 | 0 | 189.8 | 360.1 | 123.1 | 73.2 | 510 | 350 |
| ss_m55 | 0 | 0 | 76.8 | 279.3 | 205.7 | 88.6 | 680 | 370 |
| ff_125 | 0 | 0 | 269.1 | 425.8 | 87.9 | 62.2 | 480 | 350 |
| sf_125 | 0 | 0 | 211.8 | 371.4 | 120.2 | 76.5 | 540 | 390 |
| fs_m55 | 0 | 0 | 178.0 | 348.5 | 123.7 | 70.5 | 490 | 330 |

| corner | supply (V) | wrong bits (of 16) | least split (mV) | RSEL to 50 mV (ps) | SAE to settled (ps) |
|---|---|---|---|---|---|
| ss_m55_bcs | 1.08 | 0 | 76.8 | 205.7 | 680 |
| ss_m55_bcs | 1.2 | 0 | 161.3 | 126.7 | 470 |
| ss_m55_bcs | 1.32 | 0 | 279.3 | 88.6 | 370 |
| ss_125_bcs | 1.08 | 0 | 125.9 | 170.8 | 730 |
| ss_125_bcs | 1.2 | 0 | 214.8 | 122.0 | 560 |
| ss_125_bcs | 1.32 | 0 | 290.6 | 94.7 | 480 |
| ff_m55_wcs | 1.08 | 0 | 249.9 | 91.5 | 390 |
| ff_m55_wcs | 1.2 | 0 | 341.9 | 71.5 | 320 |
| ff_m55_wcs | 1.32 | 0 | 427.6 | 56.7 | 270 |
| ff_125_wcs | 1.08 | 0 | 269.1 | 87.9 | 480 |
| ff_125_wcs | 1.2 | 0 | 346.9 | 72.5 | 400 |
| ff_125_wcs | 1.32 | 0 | 425.8 | 62.2 | 350 |

Every bit is read right at every point, so both rows of both benches are met at both supply ends
and at every passive crossing. The least split is 76.8 mV (short column read, ss_m55, 1.08 V), and
the slowest settling 730 ps (short column read, ss_125_bcs, 1.08 V). The passive crossings give the
figures of their ss and ff partners at the same temperature and supply, because the array holds no
kit resistor or MIM capacitor and its extracted capacitance is fixed in the netlist.

Note that ss_125 is not a pattern corner. Its settling at 1.2 V is 560 ps on both benches, more
than the 0.55 ns of SAE that the 1.2 V timing had, so that timing would have failed there too.

## Slow recovery after a strike at fs_m55 and 1.08 V

The least split of the pattern at fs_m55 and 1.08 V, 83.0 mV, is on the first read of row 7 after
the checkerboard hold, 30 ns after the strikes on QB of every stored 0. The other reads there split
by 190 to 215 mV. Scratch runs of the deck show why. The deck was copied from the fs_m55 run
folder of an earlier run of the study at commit ad4919c, with `rshunt` taken out as in the
committed deck, and saves the cell nodes of three stored-0 cells:

| time (ns) | r7c0 Q (V) | r7c0 QB (V) | r5c0 Q (V) | r5c0 QB (V) |
|---|---|---|---|---|
| 24.0, before the strike | 0.000 | 0.733 | 0.000 | 0.741 |
| 28.0 | 0.391 | -0.081 | 0.368 | -0.080 |
| 35.0 | 0.473 | 0.369 | 0.446 | 0.433 |
| 45.0 | 0.271 | 0.474 | 0.022 | 0.535 |
| 56.0, row 7 read at 56.5 | 0.191 | 0.493 | 0.000 | 0.717 |

The 100 fC strike on QB leaves the struck cells near their switching point, with Q and QB between
0.37 and 0.47 V at 35 ns. Row 5 column 0 is back by 45 ns, 18 ns after the strike, but row 7
column 0 has not returned when it is read. With the strikes removed from the same deck the read splits by 195.2 mV.
The same deck with `rshunt=1e11` (10 pA per volt from every node to ground) had 9 wrong bits in
rows 5 to 7, and the post script refused the run because column 0 of row 5 never split by 50 mV.
So at fs_m55 and 1.08 V the outcome of a 100 fC strike on QB is settled by currents of a few
picoamperes for tens of nanoseconds. The cell's own strike bench does not see this, because it
judges the signs of Q - QB and S1 - S0 20 ns after the strike, and both signs are right then.
The case is met by the deck as committed, and the slow recovery is recorded here for the next
study of the cell, which should measure the recovery time of a struck cell at fs_m55 and 1.08 V.

## Rows for the lock

A supply row would hold the mended timing in CI. These two are sized from the study's run times,
on one core a run.

| row | bench and points | runs | CPU time | wall time on 2 cores |
|---|---|---|---|---|
| column_read_supply | `column_read.bit_errors` at most 0, five pattern corners, `at = {vdd = [1.08, 1.32]}` | 10 | about 160 s | about 80 s |
| pattern_supply | `pattern.bit_errors` at most 0, the same points | 10 | about 1200 s | about 600 s |

The short column read would have caught the 1.2 V timing at ss_m55 and sf_125 (16 wrong bits
each), but not at tt_27, ff_125 and fs_m55, where only the pattern failed. The pattern row would
add about a third of the e7e41ff reference run to the CI time (`README.md`, "Continuous
integration").
