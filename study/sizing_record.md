# Sizing runs of record

The committed sizings of the bitcell and the sense amplifier were chosen by `bin/hoist search` and
confirmed by `signoff run` on the extracted layout. This file keeps the runs that made them, the
comparison with the earlier sizings, and the drawn sizes that follow.

## Bitcell sizing

The widths and lengths are those that the search with lengths chose (run nsga2-seed1-p16-g12,
`sizing/rhsp16t.toml`). The first search, which held every length at 0.13 um
(`sizing/rhsp16t-first-search.toml`), and the paper's ratios at an access width of 0.45 um are given
beside them.

| group | devices | W / L (um) | first search W (um), L 0.13 um | paper's ratio | paper W (um) |
|---|---|---|---|---|---|
| access_n | N8, N1 | 0.45 / 0.13 | 0.45 | 1 | 0.45 |
| access_p | P8, P1 | 0.45 / 0.13 | 0.545 | 1 | 0.45 |
| pulldown | N6, N4 | 0.395 / 0.13 | 0.465 | 1 | 0.45 |
| pullup_stack | N5, P5, N3, P4 | 0.15 / 0.29 | 0.175 | 0.5 | 0.225 |
| internal_pullup | P6, P2 | 0.15 / 0.13 | 0.15 | 0.34 | 0.155 |
| read_stack | P7, P3 | 0.49 / 0.14 | 0.565 | 1.7 | 0.765 |
| read_partner | N7, N2 | 0.425 / 0.13 | 0.185 | 1.7 | 0.765 |

The pull-up stack at 0.29 um is what holds the read margin at the low supply. The longer channel
weakens the stack, which raises RSNM by tens of millivolts and lowers the hot leakage, at no cost in
read access time (`study/length_sweep.md`).

## Bitcell search of record

The search's own figures on the schematic for the chosen point were RSNM 237.5 mV at sf_m55, 207.6
mV at the supply ends, WWTV 555.5 mV at ss_m55, hold power 0.176 nW, RSNM 237.1 mV at mean minus 3
sigma over its own 40 samples (205.0 mV at 1.08 V), and 27.9 nW at ff_125. The search ran 192
evaluations and 14952 bench runs, 18216 ngspice CPU s in 3136 s wall on 6 jobs of this 8-core
machine (5.81 CPU/wall). All 53 points of its final front were verified and passed at all nine
corners and both supply ends, so no corner joined the screening set. The first search ran 192
evaluations and 9492 bench runs, 11309 ngspice CPU s in 1929 s on 6 jobs.

The search of record was judged again on 2026-12-24 after the strike benches moved to each point's
extracted netlist (`bin/hoist verify rhsp16t --jobs 5`, run `nsga2-seed1-p16-g12-resume` in
`sizing/rhsp16t.toml`). It made 954 bench runs on the 53 points of its verified front, the critical
charge and the after-access strikes at nine corners on each point's extracted netlist, 16822 ngspice
CPU s in 3434 s wall on 5 jobs, while other studies shared the machine. Every point holds every
single node at the 1000 fC ceiling and shows no after-access upset at 110 fC at any corner, so all
53 still pass, and the choice stands.

The short form that CI runs (`bin/hoist search rhsp16t --short --seed 7`) has 4 candidates, so its
stop rule needs every first member feasible. All four were feasible in the run of 2026-12-23 (235
runs, 143 s wall on 2 jobs while the machine ran other work).

## Bitcell sign-off at three sizings

The figures below come from `signoff run signoff/rhsp16t.toml` on the extracted netlist (RC
parasitics) at the sizing of the search with lengths, run on 2026-12-23 after `hoist apply`, unless
a line names another run. It ended in SIGNOFF OPEN, with only the fault `wide_s_pullups` open. The
last columns give the same rows at the first search's sizing and at the paper's ratios, both from
runs made earlier the same day.

| row | bound | search with lengths | first search | paper's ratios |
|---|---|---|---|---|
| seu_100fc, every corner | at least 100 fC | more than 1000 fC at every node and corner, met | more than 1000 fC | more than 1000 fC |
| rsnm, every corner | at least 150 mV | 237.5 mV at sf_m55 (worst), met | 170.6 mV at sf_125 | 168.7 mV at sf_125 |
| rsnm_supply, every corner at 1.08 V and 1.32 V | at least 150 mV | 207.5 mV at sf_m55 and 1.08 V (worst), met | 145.3 mV at sf_125 and 1.08 V, missed | |
| rsnm at sf_125 and 1.08 V | | 224.9 mV | 145.3 mV | |
| rsnm_mc, 40 samples at tt_27 | mean minus 3 sigma at least 100 mV | 240.8 mV (mean 265.8 mV, sigma 8.3 mV), met | 161.9 mV | 171.4 mV |
| seu_access, every corner | no upset of 24 cases | 0 at every corner (CI run of 2026-12-24 at commit 878b693), met | | |
| seu_access_cases, every corner | at least 24 | 24 at every corner, met | | |
| rsnm_mc_supply, 40 samples at tt_27 and 1.08 V | mean minus 3 sigma at least 100 mV | 208.9 mV (mean 234.3 mV, sigma 8.5 mV), met | 137.2 mV | |
| wwtv, every corner | at least 250 mV | 507.3 mV at ss_m55 (worst), met | 519.3 mV at ss_m55 | 492.4 mV at ss_m55 |
| wwtv_supply, every corner at 1.08 V and 1.32 V | at least 250 mV | 399.8 mV at ss_m55 and 1.08 V (worst), met | 408.4 mV | |
| hold_power at tt_27 | at most 1.0 nW | 0.172 nW, met | 0.639 nW | 0.677 nW |
| q_s0_spacing, qb_s1_spacing | at least 1.62 um | 1.820 um, met | 1.660 um | 1.660 um |
| read_access (stretch), every corner | at most 150 ps | 96.9 ps at ss_125 (worst), met | 91.5 ps at ss_125 | 98.4 ps at ss_125 |
| hold_power_hot (stretch) at 125 C | at most 50 nW | 27.9 nW at ff_125, met | 123.7 nW at ff_125, missed | 114.6 nW at ff_125 |
| area (stretch) | at most 25 um2 | 42.2 um2 (8.33 x 5.07 um), missed | 41.2 um2 | 45.2 um2 |

Every binding row of the cell passes after extraction at the applied sizing, the supply rows
included, and two of the three stretch rows are met there. The cell is 1.0 um2 larger than at the
first search, because the longer pull-up stack and read stack widen their columns. The area row is
the one stretch row that no searched point reaches.

The supply rows came from the crossings study, which found RSNM at 145.3 mV at sf_125 and 1.08 V
after extraction at the first search's sizing. The search with lengths screens that case and
verifies every corner at both supply ends, and its choice holds it at 224.9 mV after extraction. The
crossings study was run again on the extracted cell at the new sizing, at every corner and both
supply ends with the Monte Carlo RSNM and at the passive crossings, and every case is met
(`study/crossings.md`).

In the same run, the planted fault `s0_near_q` narrows the gap between the halves from 0.35 to 0.14
um, which brings S0 to 1.61 um from nb at this sizing, and lowers the layout script's own guard so
that the cell is still drawn. The spacing row catches it. The planted fault `wide_s_pullups` (P2 and
P6 at the 0.45 um read-access width) moves WWTV by 3.0 mV at the worst corner (ss_m55, 507.3 to
504.3 mV) and the highest corner figure from 657.6 to 651.0 mV, so the WWTV row does not catch it.
That fault stays in the configuration and its miss is listed in `signoff/pending`.

The electric quality metric from the paper's section 3.5, Qcrit x RSNM x WWTV / (hold power x WAT x
RAT x area), is printed by `python -m hoist.eqm`, which runs every bench once at one corner. At
tt_27 on the extracted netlist of the run above it is 5780 fC mV2 / (nW ps2 um2), with a Qcrit of
1000 fC, RSNM 273.3 mV, WWTV 590.9 mV, hold power 0.172 nW, WAT 51.0 ps, RAT 75.3 ps and area 42.2
um2 (1464 at the first search's sizing and 999 at the paper's ratios). Because every node holds at
the 1000 fC ceiling, the metric is a lower bound. It is never gated.

## Drawn sizes

The bitcell drawn by `layout/rhsp16t.py` at the committed sizing:

| figure | value |
|---|---|
| cell size | 8.33 um x 5.07 um (42.2 um2), against 7.99 um x 5.16 um (41.2 um2) at the first search's sizing and 7.99 um x 5.66 um (45.2 um2) at the paper's ratios |
| Q to S0, QB to S1 Activ spacing | 3.337 um |
| least {Q, nb} to {S0, nd} and {QB, na} to {S1, nc} spacing (`q_s0_um`, `qb_s1_um`) | 1.820 um, set by nb to S0 and na to S1 |

The sense amplifier is 6.540 um x 6.915 um (45.22 um2) at the searched sizing, so it fits under the
bitcell's 8.33 um column.

The 8x8 array is 76.080 um x 56.975 um. The sign-off run on the tree of commit 4dded82 (2026-12-24)
gave 4334.7 um2 as `sram8x8.area_um2`, which misses the 2500 um2 stretch row. The 64 cells alone
cover 2702.9 um2.

## Sense amplifier sizing

The widths are those that the sizing search chose (run nsga2-seed1-p16-g12,
`sizing/sense_amp.toml`), and the lengths are drawn as the schematic gives them.

| group | devices | width (um) | length (um) |
|---|---|---|---|
| tail | NT1, NT2 (gate SAE) | 0.3 | 0.13 |
| input_pair | NI1 (gate BL), NI2 (gate BLB) | 1.945 | 0.13 |
| latch_n | NL1, NL2 | 2 | 0.5 |
| latch_p | PL1, PL2 | 0.5 | 0.13 |
| precharge | PC1 (OUTB), PC2 (OUT) | 1 | 0.13 |
| inner_precharge | PX1 (xl), PX2 (xr) | 0.5 | 0.13 |
| equalizer | PE (OUT to OUTB) | 1.005 | 0.13 |

The search screens the offset with 8 fixed seeds of the stepped split. Those 8 seeds share one draw
of their spread, so their 3 sigma offset is scaled by the ratio of the 40-sample bisection figure to
the 8-sample stepped figure, measured once on the starting sizing: 0.763 (37.89 mV over 49.66 mV).

The search of record is run nsga2-seed1-p16-g12: 192 evaluations and 7576 bench runs, 25870 ngspice
CPU s in 3799 s wall on 7 jobs of this 8-core machine (6.81 CPU/wall). The feasible members per
generation were 14, 15, 14, 14, 15, 16, 16, 16, 15, 15, 13 and 16. The members that failed had
latches too slow to leave any stepped cycle decided 0.9 ns after SAE. All 103 verified points
passed, and the final front holds 88 points. Most of the front sits near the least area, because the
cell's width is set by its columns and its height by the widest device.

| point | widths (um) | area (um2) | cin (fF) | 3 sigma offset, schematic (mV) | 3 sigma offset, extracted (mV) | result |
|---|---|---|---|---|---|---|
| rank 1, the choice | 0.3, 1.95, 2.0, 0.5, 1.0, 0.49, 0.985 | 45.19 | 2.139 | 44.84 | 51.90 | missed |
| rank 2 | 0.3, 1.945, 2.0, 0.5, 1.0, 0.5, 1.005 | 45.22 | 2.133 | 44.78 | 40.24 | met, applied |

The two points are almost the same circuit, and their extracted figures differ by 11.7 mV only
because extraction renumbers the devices and so draws other samples. A 3 sigma figure from 40
samples is itself uncertain by about 11 % (one sigma), which is why the choice is confirmed on the
extracted layout.

In that run a stepped offset run took 11.8 CPU s on average and a bisection 1.63 CPU s, so the 8
stepped seeds of screening cost more than the 40 bisections of verification. The stepped split is
kept because it also shows what one decision leaves for the next.

At the applied sizing, the BL load is 3.03 fF on the extracted netlist at tt_27 (`signoff sim
signoff/sense_amp.toml input_cap`), of which the schematic's devices give 2.13 fF and the
full-height bit-line wire the rest. In the sign-off run of 2026-12-23, the planted fault
`half_sense_pair` narrows NI1 and NI2 to 0.97 um, the grid point just below half, and the offset
row catches it at 56.2 mV.
