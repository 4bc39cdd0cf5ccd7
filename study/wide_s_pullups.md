# Planted fault wide_s_pullups

The planted fault `wide_s_pullups` draws the internal pull-ups P2 and P6 of the RHSP16T cell at W = 0.45 um, the width of the read-access pair, in place of the searched 0.15 um. L stays at 0.13 um. P2 pulls S0 up and is gated by S1, and P6 pulls S1 up and is gated by S0. The fault is entered against the write-trip row (spec:wwtv), because stronger pull-ups on the S nodes should make the cell harder to write. The row does not catch it. On the extracted cell, WWTV falls by 3.0 mV at ss_m55 (507.3 to 504.3 mV) against a bound of at least 250 mV, so the miss stands in `signoff/pending`. Such a row may stay open at a release only with an analysis and three recorded attempts to catch the fault with an existing row's bench. This study gives both.

None of the three attempts catches the fault. The largest change in WWTV at any corner, supply or mismatch sample is 8.2 mV, and the lowest faulted figure is 370.4 mV, 120 mV above the bound.

## Running the study

The good cell and the faulted cell are built in two clones next to the repository, so that `../shared/lock` resolves from each. From the repository root:

```
git clone . ../wsp-good
git clone . ../wsp
ln -s "$PWD/.venv" ../wsp-good/.venv
ln -s "$PWD/.venv" ../wsp/.venv
git -C ../wsp apply tests/faults/wide_s_pullups.patch
make -C ../wsp-good -o .venv/.installed netlist layout
make -C ../wsp -o .venv/.installed netlist layout
```

Note that `-o .venv/.installed` is needed, because a fresh clone's `requirements.txt` is newer than the linked environment's stamp, and make would otherwise try to create a new environment inside the link and fail.

In each clone, with `PDK=ihp-sg13g2`, run:

```
signoff sim signoff/rhsp16t.toml wwtv -j 1 --samples 0 --out build/study/wide_s_pullups/supply
signoff sim signoff/rhsp16t.toml wwtv --corner tt_27,ss_m55 -j 1 --samples 40 --seed 1 --at vdd=1.2 --out build/study/wide_s_pullups/samples_1.2
signoff sim signoff/rhsp16t.toml wwtv --corner tt_27,ss_m55 -j 1 --samples 40 --seed 1 --at vdd=1.08 --out build/study/wide_s_pullups/samples_1.08
signoff sim signoff/rhsp16t.toml hold rsnm wat rat seu seu_access spacing -j 1 --out build/study/wide_s_pullups/benches
```

Each command runs the bench's rows as the sign-off runs them, on the netlist that signoff extracts from the clone's own layout with RC parasitics. The first command covers the wwtv row at 1.2 V and the wwtv_supply row at 1.08 V and 1.32 V at all nine corners. The sampled runs use seeds 10001 to 10040, so each sample of the faulted cell has the same seed as the good sample it is compared with. The last command runs every other bench row, with the 40 Monte Carlo samples of the RSNM rows.

Then print the tables from the repository root:

```
study/wide_s_pullups.py --good ../wsp-good --faulted ../wsp
```

The script reads the runs of both clones. It splits each WWTV trace into its Q/QB and S1/S0 crossings with the rule of the bench's post script, pairs the samples by seed, and compares every other row with the bound from the limits file. It also runs eight small ngspice decks of one sg13_lv_pmos in `build/study/wide_s_pullups/drive` of the faulted clone.

Every figure below comes from runs made on 2026-12-25 at commit 8c8e8e4, with the good and the faulted clone side by side, each `signoff sim` pinned by `taskset -c 5,6` to cores 5 and 6 and run at `-j 1`.

| run | started (UTC) | wall time, good and faulted |
|---|---|---|
| benches | 04:14 | 328 s, 334 s |
| supply | 04:20 | 55.5 s, 55.3 s |
| samples_1.2 | 04:21 | 157 s, 158 s |
| samples_1.08 | 04:23 | 167 s, 164 s |
| `study/wide_s_pullups.py` | 04:27 | 2 s |

The same runs made earlier the same day at commit 446e605, where the strike and read decks had not yet gained KLU and forced breakpoints, gave the same figures in every table, with read access at ss_m55 of the faulted cell 0.0001 ps apart.

## What WWTV measures

The WWTV bench holds a stored 1 and a stored 0, drives each cell's bit lines to the opposite value, and then raises WWL from 0 to VDD while WL falls from VDD to 0 over 20 ns. The figure is VDD minus WWL at the later of the Q/QB and S1/S0 crossings, taken for the harder of the two write directions. Because the ramps are complementary, it is the WL level at which the write completes, and a harder write gives a lower figure. The bound of wwtv and wwtv_supply is at least 250 mV.

The stored 1 is described here, and the stored 0 is its mirror. Q is pulled down through N8 against the N5/P5 stack, and S0 is pulled up from BLB through P1 against the P3/N2 stack. S1 can be pulled towards BL only through the PMOS access P8, while P6 holds it up as long as S0 is low. As Q falls it turns N2 off, S0 rises, and the cell flips as a whole. The two crossings lie within 21 mV of ramp (0.4 ns) of each other at every corner and supply. The S1/S0 crossing is the later one at most ss and fs points, and the Q/QB crossing at most sf and ff points.

## Why the wide pull-ups barely move it

S1 hardly falls before the trip. At the S1/S0 crossing, S0 has risen nearly to S1, and both S nodes are only 111 to 277 mV below VDD in every run of the good cell (table in "Attempt 1"). P2 and P6 are gated by the S nodes, so each has at most 277 mV of gate drive at the trip. P2 conducts only weakly until the crossing, because S1 falls no further than that before it. The crossing is therefore set by P1, N8 and the P3/N2 and N5/P5 stacks, and the fault changes none of them.

The current that a 0.45 um sg13_lv_pmos carries at these gate drives, with 100 mV across it, shows how little the extra width adds:

| corner and supply | 0.45 um fully on (uA) | 0.45 um at 120 mV (nA) | 0.45 um at 280 mV (nA) | added by widening at 120 mV (nA) | added by widening at 280 mV (nA) |
|---|---|---|---|---|---|
| ss_m55 1.2 V | 21.7 | 4.73e-05 | 0.0143 | 4.62e-05 | 0.0137 |
| tt_27 1.2 V | 23.0 | 0.158 | 8.49 | 0.138 | 6.59 |
| fs_125 1.32 V | 22.0 | 1.82 | 44.2 | 1.48 | 33.6 |
| ff_125 1.32 V | 29.8 | 27.1 | 405 | 14.3 | 158 |

At ss_m55, where the S nodes sit 111 to 131 mV below VDD at the trip, the extra width adds about 50 fA. At ff_125 and 1.32 V it adds at most 158 nA, against 29.8 uA for the same device fully on. The change in WWTV follows this current. It is 0.5 to 3.6 mV at -55 C and 4.6 to 8.2 mV at 125 C.

At -55 C, where the extra current at the trip is negligible, the few millivolts come from earlier in the ramp, while S0 is still low and P6 is fully on and holds S1 slightly higher than in the good cell. The wider P2 also leaks more while it is off, which raises the hold level of S0 by 15 to 40 mV (258 to 296 mV at ss_m55). A higher S0 starts nearer its trip, so this partly cancels the effect of P6.

The least WWTV of the good cell is 399.85 mV, at ss_m55 and 1.08 V, which is 149.85 mV above the bound. The fault takes 2.68 mV of that margin. To fail the row it would have to move WWTV about 56 times as far.

## Attempts

| attempt | row or figure | where | good | faulted | difference | bound | caught |
|---|---|---|---|---|---|---|---|
| 1, supply ends | wwtv_supply | ss_m55, 1.08 V, least figure | 399.85 mV | 397.17 mV | -2.68 mV | at least 250 mV | no |
| 1, supply ends | wwtv_supply | ss_125, 1.32 V, largest change | 681.03 mV | 672.80 mV | -8.23 mV | at least 250 mV | no |
| 2, worst Monte Carlo sample | WWTV of seed 10009 | ss_m55, 1.08 V | 371.43 mV | 370.41 mV | -1.02 mV | at least 250 mV | no |
| 2, worst Monte Carlo sample | WWTV, mean - 3 sigma of 40 | ss_m55, 1.08 V | 367.69 mV | 366.98 mV | -0.71 mV | at least 250 mV | no |
| 3, S-node trip | S1/S0 crossing alone | ss_m55, 1.08 V | 399.8 mV | 397.2 mV | -2.7 mV | at least 250 mV | no |
| 3, S-node trip | hold_power | tt_27 | 0.1723 nW | 0.1953 nW | +0.023 nW | at most 1 nW | no |
| 3, S-node trip | read_access (stretch) | ss_125 | 96.88 ps | 92.44 ps | -4.44 ps | at most 150 ps | no |
| 3, S-node trip | every other row | every corner | | | none | | no |

### Attempt 1, both supply ends

The wwtv_supply row runs WWTV at 1.08 V and 1.32 V, and the sign-off runs it at every corner. Both cells were run at the nine corners and three supplies. The figure falls at every point, by 0.52 mV at sf_m55 and 1.08 V up to 8.23 mV at ss_125 and sf_125 at 1.32 V. The lowest supply gives the lowest figure, 397.17 mV at ss_m55, but not the largest change, because the S nodes are nearest VDD at the trip there and the pull-ups conduct least. The columns give both crossings of the stored 1, the distance of the S nodes below VDD at the S1/S0 crossing in the good cell, and the hold level of S0.

| corner and supply | WWTV good (mV) | WWTV faulted (mV) | difference (mV) | Q/QB trip good (mV) | Q/QB trip faulted (mV) | S1/S0 trip good (mV) | S1/S0 trip faulted (mV) | VDD - S at the crossing (mV) | S0 hold good (mV) | S0 hold faulted (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| ff_125 | 657.57 | 650.97 | -6.60 | 657.9 | 651.4 | 658.5 | 651.4 | 222 | 218 | 234 |
| ff_125 1.08 | 571.34 | 565.37 | -5.97 | 571.7 | 565.8 | 574.5 | 568.0 | 192 | 202 | 217 |
| ff_125 1.32 | 744.17 | 736.50 | -7.67 | 745.2 | 738.3 | 744.3 | 736.7 | 254 | 234 | 250 |
| ff_m55 | 594.43 | 592.84 | -1.59 | 594.5 | 592.9 | 596.8 | 594.5 | 156 | 205 | 228 |
| ff_m55 1.08 | 505.30 | 503.82 | -1.48 | 505.5 | 503.9 | 510.6 | 508.2 | 129 | 188 | 210 |
| ff_m55 1.32 | 680.24 | 678.24 | -2.01 | 680.3 | 678.3 | 681.0 | 678.5 | 189 | 222 | 246 |
| fs_125 | 623.02 | 615.99 | -7.03 | 630.2 | 624.8 | 623.0 | 616.0 | 236 | 209 | 228 |
| fs_125 1.08 | 533.45 | 527.22 | -6.23 | 540.3 | 535.7 | 533.4 | 527.2 | 200 | 193 | 212 |
| fs_125 1.32 | 712.15 | 704.77 | -7.38 | 719.7 | 714.0 | 712.2 | 704.9 | 277 | 225 | 244 |
| fs_m55 | 545.33 | 541.82 | -3.51 | 551.1 | 548.5 | 545.3 | 541.8 | 147 | 233 | 272 |
| fs_m55 1.08 | 444.70 | 441.38 | -3.33 | 453.7 | 451.6 | 444.7 | 441.4 | 128 | 213 | 250 |
| fs_m55 1.32 | 641.41 | 637.82 | -3.60 | 646.5 | 643.7 | 641.4 | 637.8 | 180 | 253 | 293 |
| sf_125 | 631.56 | 624.98 | -6.58 | 633.2 | 626.5 | 642.5 | 635.2 | 180 | 213 | 231 |
| sf_125 1.08 | 538.77 | 534.20 | -4.57 | 541.4 | 536.7 | 555.7 | 550.1 | 161 | 197 | 215 |
| sf_125 1.32 | 720.21 | 711.98 | -8.23 | 721.2 | 712.9 | 726.9 | 718.3 | 204 | 229 | 247 |
| sf_m55 | 555.54 | 554.58 | -0.96 | 558.6 | 557.7 | 571.5 | 569.4 | 136 | 207 | 236 |
| sf_m55 1.08 | 445.64 | 445.13 | -0.52 | 448.9 | 448.5 | 469.5 | 467.8 | 135 | 189 | 216 |
| sf_m55 1.32 | 658.45 | 656.41 | -2.04 | 660.6 | 658.5 | 667.8 | 664.9 | 150 | 225 | 256 |
| ss_125 | 591.08 | 584.21 | -6.87 | 592.8 | 586.8 | 591.1 | 584.4 | 164 | 216 | 233 |
| ss_125 1.08 | 496.24 | 491.21 | -5.03 | 496.7 | 492.4 | 497.5 | 492.1 | 144 | 199 | 216 |
| ss_125 1.32 | 681.03 | 672.80 | -8.23 | 684.5 | 677.0 | 681.0 | 673.0 | 196 | 232 | 249 |
| ss_m55 | 507.32 | 504.35 | -2.98 | 511.3 | 509.3 | 507.3 | 504.3 | 119 | 258 | 296 |
| ss_m55 1.08 | 399.85 | 397.17 | -2.68 | 403.2 | 401.5 | 399.8 | 397.2 | 111 | 236 | 274 |
| ss_m55 1.32 | 612.64 | 609.16 | -3.49 | 616.8 | 614.2 | 612.6 | 609.2 | 131 | 278 | 317 |
| tt_27 | 590.87 | 586.08 | -4.79 | 591.0 | 586.4 | 591.5 | 586.4 | 156 | 197 | 216 |
| tt_27 1.08 | 496.45 | 492.65 | -3.80 | 496.5 | 493.2 | 500.1 | 495.9 | 133 | 180 | 200 |
| tt_27 1.32 | 679.01 | 672.93 | -6.07 | 680.3 | 674.8 | 679.0 | 673.0 | 190 | 213 | 233 |

### Attempt 2, worst Monte Carlo sample

No WWTV row has samples, so the sign-off never runs WWTV under mismatch. Both cells were run with 40 samples of local mismatch at tt_27, where the sampled RSNM rows run, and at ss_m55, the worst corner, each at 1.2 V and 1.08 V. The samples are paired by seed. The worst sample is seed 10009 at every point, in both cells, and the fault lowers every sample by 0.66 to 6.60 mV.

| corner and supply | paired samples | worst seed | worst good (mV) | faulted at that seed (mV) | worst faulted (mV) | least difference (mV) | greatest difference (mV) | good mean - 3 sigma (mV) | faulted mean - 3 sigma (mV) |
|---|---|---|---|---|---|---|---|---|---|
| ss_m55 1.2 | 40 | 10009 | 481.54 | 480.19 | 480.19 | -3.95 | -0.96 | 477.76 | 476.39 |
| tt_27 1.2 | 40 | 10009 | 557.80 | 554.07 | 554.07 | -6.60 | -3.43 | 554.30 | 549.95 |
| ss_m55 1.08 | 39 | 10009 | 371.43 | 370.41 | 370.41 | -3.73 | -0.66 | 367.69 | 366.98 |
| tt_27 1.08 | 40 | 10009 | 463.28 | 460.16 | 460.16 | -5.38 | -2.72 | 459.32 | 456.36 |

One faulted sample gave no figure. At ss_m55 and 1.08 V, seed 10040, the post script stopped with "stored 0 cell starts in the wrong state", because the operating point placed the stored-0 cell in the stored-1 state (the good cell of the same seed gives 392.58 mV). The cell itself holds a 0 at that seed, as runs of edited copies of that sample's deck show (ngspice on cores 5 and 6, 2026-12-25, from the same run made at commit 446e605, whose WWTV bench is that of 8c8e8e4). The deck with its `.nodeset` values written as numbers finds the stored-0 point (Q 0 V, QB 0.832 V, S1 0.279 V, S0 1.08 V), and the faulted cell written to 0 and then held stays at 0 for 1 us. The operating point flips when the nodeset of S1 changes by 1e-16 V, so this is an artefact of the Newton solve at the bench's start and not a change of the write. signoff counts a run that fails as a broken run, not as a caught fault, and no sign-off row runs WWTV with samples.

### Attempt 3, the S-node trip

The S1/S0 crossing was taken apart from the Q/QB crossing in every WWTV run of attempt 1 (the S1/S0 columns of its table). It moves by the same few millivolts as the Q/QB crossing, by at most 8.6 mV (sf_125, 1.32 V), and its lowest faulted value is 397.2 mV at ss_m55 and 1.08 V. Because the Q/QB crossing moves as well, it does not matter which of the two is the later one.

A change at the S nodes could also appear in a row of another bench, so every other row of the cell was run on both cells at its own corners, supplies and samples:

| row | points | worst good | worst faulted | largest change at a point | bound | unit |
|---|---|---|---|---|---|---|
| seu_100fc | 9 | 1000 | 1000 | none | at least 100 | fC |
| seu_access | 9 | 0 | 0 | none | at most 0 | |
| seu_access_cases | 9 | 24 | 24 | none | at least 24 | |
| rsnm | 9 | 237.5 | 237.5 | none | at least 150 | mV |
| rsnm_mc | 1 | 240.8 | 240.8 | none | at least 100 | mV |
| rsnm_supply | 18 | 207.5 | 207.5 | none | at least 150 | mV |
| rsnm_mc_supply | 1 | 208.9 | 208.9 | none | at least 100 | mV |
| hold_power | 1 | 0.1723 | 0.1953 | +0.023 | at most 1 | nW |
| q_s0_spacing | 9 | 1.82 | 1.82 | none | at least 1.62 | um |
| qb_s1_spacing | 9 | 1.82 | 1.82 | none | at least 1.62 | um |
| read_access (stretch) | 9 | 96.88 | 92.44 | -4.44 | at most 150 | ps |
| hold_power_hot (stretch) | 4 | 27.89 | 32.5 | +4.6 | at most 50 | nW |
| write_access (stretch) | 9 | 63.32 | 63.84 | +0.52 | none | ps |

RSNM does not move, because in the read bias the read-access pair holds both S nodes near VDD, where P2 and P6 conduct only weakly (in the good cell's run at sf_m55 and 1.2 V, no S node falls below 0.99 V over the sweep). The strike rows stay at their ceiling (1000 fC, and no upset after an access). The pair critical charge, which no row gates, rises by at most 0.39 fC. The faulted cell reads faster and holds more firmly, which makes it better in these rows rather than worse. This matches the study "Strike soon after an access", section "Changes tried", where P2 and P6 at 0.45 um closed the after-access window on the schematic. Only the two hold power rows move towards their bounds. Hold power at tt_27 rises by 13 % (0.172 to 0.195 nW) against 1 nW, and at ff_125 by 17 % (27.9 to 32.5 nW) against the 50 nW of the stretch row.

## Result

The fault lowers WWTV by 0.5 to 8.2 mV at every corner, supply and sample, against a margin of at least 120 mV. No attempt catches it, neither at the corners and supplies that the sign-off rows run (wwtv, wwtv_supply) nor outside them (WWTV under mismatch at tt_27 and ss_m55). No other row of the cell fails on it. The row `rhsp16t:faults:wide_s_pullups` therefore stays in `signoff/pending`, and `fails = "spec:wwtv"` is unchanged.
