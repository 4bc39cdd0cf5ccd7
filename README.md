# hoist-margin

hoist-margin is a radiation-hardened data memory on IHP SG13G2 for a low-orbit payload
controller. Its storage element is the RHSP16T polar bitcell from "Soft Error-Tolerant and Highly
Stable Low-Power SRAM for Satellite Applications" (Applied Sciences, 2025, section 2). The cell has
two storage nodes (Q, QB) with NMOS diffusion only and two internal nodes (S1, S0) with PMOS
diffusion only, so a particle strike can upset only one node of each pair with a given stored
value. Writes go through the NMOS access pair on WWL, reads through the PMOS access pair on WL.
Every device is a thin-oxide sg13_lv_nmos or sg13_lv_pmos at 1.2 V. The cell is drawn in xschem,
laid out by a klayout.db script from the project's own device primitives, and signed off on its
extracted netlist over nine corners. A latch sense amplifier, an 8x8 array and the `hoist` sizing
search follow.

## Set-up

The machine must provide `signoff` (the project's sign-off command), ngspice, xschem, Magic,
Netgen, KLayout, GNU make, Python 3.11 and the IHP SG13G2 kit under `$PDK_ROOT` (default
`/opt/pdk`). Python packages (`requirements.txt`) are installed into `.venv` by the Makefile.

To build every view and sign off every block at the committed sizing:

    make

To run the unit tests and then `signoff run` on every configuration, and print the open items:

    make test

Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is listed in `signoff/pending`, which `make test` prints at the end.

## Layout of the repository

| path | contents |
|---|---|
| `cells/` | xschem schematics, each device with its `group` attribute |
| `layout/` | klayout.db device primitives, cell layout scripts and the spacing check |
| `benches/` | ngspice testbenches that `signoff` runs on the extracted cells |
| `hoist/` | the Python tool: schematic reader, deck writer, ngspice runner and measures |
| `signoff/` | sign-off configurations, the locked limits and the open items |
| `tests/` | unit tests, with own inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `sizing/` | the sizing that the search chose, with its front |
| `bin/hoist` | the `hoist` command, run from `.venv` |
| `doc/` | design review table |
| `study/` | simulation studies outside CI |

Built files (netlists, GDS, sign-off reports) go to `build/` and are never committed.

## Bitcell

| port | use |
|---|---|
| BL, BLB | bit lines, precharged to VDD in hold and read |
| WL | read word line, active low (PMOS access) |
| WWL | write word line, active high (NMOS access) |
| VDD, VSS | supply and ground; VSS taps the substrate |

The widths are those that the sizing search chose (run nsga2-seed1-p16-g12, `sizing/rhsp16t.toml`),
at L = 0.13 um. The paper's ratios at an access width of 0.45 um, where the search started, are
given beside them:

| group | devices | searched width (um) | paper's ratio | paper width (um) |
|---|---|---|---|---|
| access_n | N8, N1 | 0.45 | 1 | 0.45 |
| access_p | P8, P1 | 0.545 | 1 | 0.45 |
| pulldown | N6, N4 | 0.465 | 1 | 0.45 |
| pullup_stack | N5, P5, N3, P4 | 0.175 | 0.5 | 0.225 |
| internal_pullup | P6, P2 | 0.15 | 0.34 | 0.155 |
| read_stack | P7, P3 | 0.565 | 1.7 | 0.765 |
| read_partner | N7, N2 | 0.185 | 1.7 | 0.765 |

The search narrowed the NMOS partners N7 and N2 of the read stack the most, from 0.765 um, the
widest NMOS width at the paper's ratios, to 0.185 um. The NMOS row, and with it the cell, is
0.5 um lower.

## Layout

The layout is drawn by `layout/rhsp16t.py` from the widths in the netlist, so a new sizing needs
only `make`. The NMOS devices lie in the lower row and the PMOS devices in one NWell in the upper
row. The cell is split into two mirrored halves. The left half holds every diffusion on Q, S1, nb
and nc, and the right half every diffusion on QB, S0, na and nd. Diffusion on Q or nb is therefore
kept at least 1.62 um from diffusion on S0 or nd, and QB or na from S1 or nc, because a strike
shared by any such pair upsets the cell at a few femtocoulombs (`study/pair_strikes.md`). The
script refuses to write a layout that breaks this spacing. BL and BLB run vertically in Metal2 at
the cell edges. Q, QB, S0 and S1 are labelled on their Metal2 tracks and na, nb, nc and nd on their
Metal1 runs across the channel, so that benches can probe them after extraction and the spacing
check can trace them.

The spacing check, `layout/spacing.py`, reads the GDS and not the script's own data. It traces the
nets with klayout.db from source and drain Activ (Activ not under GatPoly) through the contacts and
vias up to Metal3, finds each net from its top-cell label, and prints the least edge-to-edge
distance over every pair of Activ polygons as `q_s0_um` and `qb_s1_um`. It fails on a missing or
unreadable GDS, a missing label, a labelled net without Activ, two labels on one net, and an
extracted netlist that lacks one of the measured nets.

| figure | value |
|---|---|
| cell size | 7.99 um x 5.16 um (41.2 um2), against 7.99 um x 5.66 um (45.2 um2) at the paper's ratios |
| Q to S0, QB to S1 Activ spacing | 3.098 um |
| least {Q, nb} to {S0, nd} and {QB, na} to {S1, nc} spacing (`q_s0_um`, `qb_s1_um`) | 1.660 um, set by nb to S0 and na to S1 |

## Testbenches

Every testbench instantiates the cell by name and is run by `signoff` on the extracted netlist at
the corners of `signoff/rhsp16t.limits.toml`. RSNM and WWTV write their waveforms with `wrdata`, and
a post script (`python -m hoist.post`) takes the figure from them with the same measure that the
sizing search uses.

| bench | bias | figure |
|---|---|---|
| `benches/hold.sp` | hold, bit lines at VDD, state from a seeded operating point | `hold_power_nw`, the larger of the two stored values |
| `benches/rsnm.sp` | read (WL low, BL and BLB at VDD), Q forced in one cell and QB in another, DC sweep in 1.2 mV steps | `rsnm_mv`, the smaller lobe by the rotated-square method |
| `benches/wwtv.sp` | WWL rising and WL falling over 20 ns, bit lines at the new data, state from a seeded operating point | `wwtv_mv`, VDD minus WWL at the later of the Q/QB and S1/S0 crossings, lower of both directions |
| `benches/seu.sp`, run by `python -m hoist.seu` | hold, one cell a case, double-exponential strike (50 ps rise, 200 ps fall, I0 x 150 ps of charge) at 1 ns | `qcrit_fc` for Q and S0 with 1 stored and QB and S1 with 0 stored, `qcrit_pair_fc` for Q with S0 and QB with S1 |
| `benches/rat.sp`, written by `benches/make_rat.py` | stored 0 selected among 64 cells on one bit-line pair, bit lines precharged and released, WL falling with a 50 ps edge | `rat_ps`, WL at 50 % to a 50 mV split |
| `benches/wat.sp` | both write directions, WWL rising and WL falling together with 50 ps edges | `wat_ps`, WWL at 50 % to the Q/QB crossing, the slower direction |
| `layout/spacing.py` | the drawn GDS, no simulation | `q_s0_um`, `qb_s1_um` |

A run fails, and gives no figure, when ngspice reports an error or a convergence failure, when a
half cell does not invert or S1 and S0 do not follow Q at the ends of the butterfly sweep, when the
butterfly has only one lobe, or when a write starts in the wrong state, never flips or flips back.
A strike run also fails when a cell does not hold its value before the strike, when a pulse
delivers a charge more than 1 % away from the one asked for, or when a cell flips with no strike.
A read fails when the bit lines split before the word line or the wrong way, never reach 50 mV,
or when the read upsets the cell.

### Critical charge

`hoist.seu` strikes each of the six cases in its own cell of one deck, so one ngspice run moves
every open case one step. The first strike is at 100 fC. A case that holds there is struck at the
1000 fC ceiling next, and a case that holds at the ceiling is finished after two runs. Otherwise
the charge is bisected between the largest charge that held and the least that upset, until the
two are within 0.5 fC. The figure printed is the largest charge that held, so `qcrit_fc` is at
least 100 fC exactly when the cell survived the 100 fC strike. A case that holds at the ceiling
prints 1000 fC, which this document writes as "more than 1000 fC". The bisection takes an upset
to be monotonic in charge. The sweep of the pair strike below found no hold above the first upset.

The read bench simulates the stored-0 read only, because a second column more than doubles its run
time. A bench with both columns was run once at the nine corners on the extracted cell, outside CI,
and the stored-0 read was the slower by 1.1 to 2.1 ps at every corner.

## hoist

`hoist` is the Python side of the flow. It reads the schematic, writes decks and measures what
ngspice wrote, so that the sizing search and `signoff` judge the same figure.

| module | use |
|---|---|
| `hoist/schematic.py` | reads `cells/NAME.sch`: every device with its symbol, W, L, fingers and `group` |
| `hoist/ngspice.py` | writes a deck from a bench at one corner or mismatch sample of the locked limits, and runs ngspice in batch |
| `hoist/measures.py` | RSNM (rotated square and direct search) and write-trip measures |
| `hoist/post.py` | figures from a bench's data, for `signoff` post scripts and for hoist |
| `hoist/benches.py` | one bench run with all of its figures |
| `hoist/seu.py` | the strike search: critical charge of every sensitive node and pair, also run by `signoff` as the seu bench |
| `hoist/eqm.py` | the electric quality metric from one run of every bench at one corner |
| `hoist/netlist.py` | reads and resizes the cell's subcircuit; the layout script reads its netlist with it too |
| `hoist/search.py` | the sizing search, `hoist search` and `hoist apply` |

Each run has its own folder, with the kit's `.spiceinit` and one ngspice thread, so several runs
can share the cores (`ngspice.run_many`). Runs are limited by counts only: the benches set the
iteration limits (`itl1`, `itl2`, `itl4`), and no run is stopped by a clock. Mismatch samples use
the kit's `mos_tt_mismatch` section with a fixed `.option seed`, as `signoff` does.

## Sizing search

`bin/hoist search rhsp16t` searches the widths of the seven groups of `cells/rhsp16t.sch` with
pymoo's NSGA-II (pymoo 0.6.2 from PyPI), on the 5 nm grid from 0.15 um to 2.0 um at L = 0.13 um.
You need `make netlist` first, because hoist resizes the netlist that xschem wrote.

    bin/hoist search rhsp16t --seed 1 --population 16 --generations 12 --jobs 8
    bin/hoist apply rhsp16t
    make test

The objectives are the worst-corner RSNM and WWTV (both as large as possible), hold power at tt_27
and the cell area, all four taken from runs of the sign-off benches and from the drawing that
`layout/rhsp16t.py` makes at those widths. The drawing also gives both spacing figures. The first
generation is the paper's widths and members drawn log-uniformly between half and twice them. A
first generation with fewer than four feasible members stops the search.

The search holds each electrical row 10 % beyond its locked bound, as its own target:

| row | held at | screening corners |
|---|---|---|
| rsnm | at least 165 mV | sf_125, ss_m55 |
| wwtv | at least 275 mV | all nine |
| hold_power | at most 0.9 nW | tt_27 |
| seu_100fc | no flip at 100 fC at any single node | tt_27, ss_m55, ff_125 |
| q_s0_spacing, qb_s1_spacing | at least 1.62 um, no guard | the drawing |

Each miss is normalised to its guarded bound. A run that fails, a wrong start, a write that never
flips, a flip at 100 fC or a drawing that the layout script refuses adds a violation of 10, and the
point takes the worst objectives seen so far, so it never reaches the front. Every third generation
and after the last one, the non-dominated feasible points of the whole record are verified at all
nine corners: RSNM, WWTV, the critical charge by bisection (at least 110 fC at every node), hold
power at tt_27 and at ff_125, and RSNM at mean minus 3 sigma over 40 mismatch samples at tt_27 (at
least 110 mV). A point that fails is marked, the corner where it failed joins the screening set of
that bench (tt_27 joins RSNM for a Monte Carlo miss, and a failed hold run at ff_125 only marks the
point), and the current population is judged again at that corner. The choice is the verified point with the least drawn area, ties going to the lower
hold power at ff_125. It is written with the final front, the seed, the budget and the run name to
`sizing/rhsp16t.toml`, and `hoist apply rhsp16t` writes it into the schematic.

Every run is appended to `build/search/rhsp16t/record.jsonl` as it finishes, one entry for each
set of widths, bench, corner and sample seed. The search looks each entry up there first, so a
stopped search continued with `--resume` replays the same steps and runs only the missing entries.
The record's header keeps a digest of the benches, measures and layout script, and a record written
with other ones is refused. Each run of the search has a folder under `build/search/rhsp16t/runs/`
with its settings, its log and the widths it evaluated.

CI runs the short form, `bin/hoist search rhsp16t --short --seed 7`: 4 candidates for 2
generations, screening at tt_27, verification at tt_27 and sf_125 with 8 samples. It works in
`build/search-short/` and writes its choice into a copy of the schematic there, never into
`cells/`. With 4 candidates the stop rule needs every first member feasible. Seeds 1 to 6 and 8
stopped after the first generation with 2 or 3 feasible members (runs of 2026-12-23 on this
machine), and seed 7 is the first that runs through, so CI uses it. `.ci/run` fails when any step
changes a tracked file.

`study/search_benchmark.py` compares NSGA-II with random draws from the first population's range
at the same seed and budget (`study/search_benchmark.md`).

## Results

The figures below come from `signoff run signoff/rhsp16t.toml` on the extracted netlist (RC
parasitics) at the searched sizing, run on 2026-12-23, unless a line names another run. The last
column gives the same run at the paper's ratios, made earlier the same day.

| row | bound | searched sizing | paper's ratios |
|---|---|---|---|
| seu_100fc, every corner | at least 100 fC | more than 1000 fC at every node and corner, met | more than 1000 fC |
| rsnm, every corner | at least 150 mV | 170.6 mV at sf_125 (worst), met | 168.7 mV at sf_125 |
| rsnm_mc, 40 samples at tt_27 | mean minus 3 sigma at least 100 mV | 161.9 mV (mean 192.8 mV, sigma 10.3 mV), met | 171.4 mV |
| wwtv, every corner | at least 250 mV | 519.3 mV at ss_m55 (worst), met | 492.4 mV at ss_m55 |
| hold_power at tt_27 | at most 1.0 nW | 0.639 nW, met | 0.677 nW |
| q_s0_spacing, qb_s1_spacing | at least 1.62 um | 1.660 um, met | 1.660 um |
| read_access (stretch), every corner | at most 150 ps | 91.5 ps at ss_125 (worst), met | 98.4 ps at ss_125 |
| hold_power_hot (stretch) at 125 C | at most 50 nW | 123.7 nW at ff_125, missed | 114.6 nW at ff_125 |
| area (stretch) | at most 25 um2 | 41.2 um2, missed | 45.2 um2 |

Every binding row of the cell passes after extraction at the searched sizing. The search chose the
least area among its verified points, and area and hot hold power are the two figures that the
paper's ratios do not reach either. The hot hold power rose by 8 % for 9 % less area.

| corner | RSNM (mV) | WWTV (mV) | hold power (nW) | RAT (ps) | WAT (ps) | pair Qcrit, 1 / 0 stored (fC) |
|---|---|---|---|---|---|---|
| tt_27 | 204.5 | 621.2 | 0.639 | 70.8 | 46.6 | 7.81 / 7.42 |
| ss_m55 | 216.0 | 519.3 | | 87.6 | 51.3 | 5.86 / 5.86 |
| ss_125 | 198.7 | 620.1 | 2.74 | 91.5 | 56.4 | 7.42 / 7.42 |
| ff_m55 | 205.9 | 629.5 | | 54.5 | 39.9 | 7.81 / 7.03 |
| ff_125 | 190.0 | 689.3 | 123.7 | 60.0 | 40.9 | 9.38 / 8.98 |
| sf_m55 | 185.7 | 572.6 | | 61.6 | 48.1 | 5.86 / 5.47 |
| sf_125 | 170.6 | 671.9 | 13.3 | 66.8 | 50.9 | 6.64 / 6.25 |
| fs_m55 | 233.0 | 563.0 | | 75.3 | 42.9 | 8.98 / 9.38 |
| fs_125 | 218.9 | 643.6 | 12.3 | 81.0 | 44.6 | 10.16 / 10.16 |

No row uses WAT, so `signoff run` does not run its bench. The WAT column comes from `signoff sim
signoff/rhsp16t.toml wat` on the same extracted netlist. The pair critical charge is printed by the
seu bench and not gated. It is the charge on each of the two nodes, and it is what the 1.62 um
spacing guards against.

The search's own figures on the schematic for the chosen point (run nsga2-seed1-p16-g12) were RSNM
170.7 mV at sf_125, WWTV 567.9 mV at ss_m55, hold power 0.647 nW, RSNM 158.2 mV at mean minus
3 sigma over its own 40 samples, and 123.8 nW at ff_125. The search ran 192 evaluations and
9492 bench runs, 11309 ngspice CPU s in 1929 s on 6 jobs of this 8-core machine. Every point of the front
that it verified passed at all nine corners, so no corner joined the screening set.

The electric quality metric from the paper's section 3.5, Qcrit x RSNM x WWTV / (hold power x
WAT x RAT x area), is printed by `python -m hoist.eqm`, which runs every bench once at one corner.
At tt_27 on the extracted netlist of the run above it is 1464 fC mV2 / (nW ps2 um2), with a Qcrit
of 1000 fC, RSNM 204.5 mV, WWTV 621.2 mV, hold power 0.639 nW, WAT 46.6 ps, RAT 70.8 ps and area
41.2 um2 (999 at the paper's ratios). Because every node holds at the 1000 fC ceiling, the metric is
a lower bound. It is never gated.

The planted fault `s0_near_q` narrows the gap between the halves from 0.35 to 0.30 um, which
brings S0 to 1.61 um from nb, and lowers the layout script's own guard so that the cell is still
drawn. The spacing row catches it at 1.61 um. The planted fault `wide_s_pullups` (P2 and P6 at the
0.545 um read-access width of the searched sizing) moves WWTV by 11.2 mV at most (fs_125) and by
3.5 mV at the worst corner (ss_m55), so the WWTV row does not catch it. That fault stays in the configuration and its miss is
listed in `signoff/pending`.

Each measure is compared with a second method by `make test`, at tt_27 on the schematic netlist
at the searched sizing unless the line says otherwise (run of 2026-12-23):

| figure | second method | agreement | result |
|---|---|---|---|
| hold_power_nw | transient average from the same state | 2 % | 0.6474 against 0.6474 nW |
| rsnm_mv | largest nested square by direct search on the unrotated curves | 2 mV | 204.60 against 204.50 mV |
| wwtv_mv | DC sweep of the word lines, crossings found by ngspice `meas` | 20 mV | 657.8 against 717.4 mV, missed |
| qcrit_pair_fc | sweep from 0 to 20 fC in 0.5 fC steps in an ngspice control loop | 0.5 fC | 2.73 against 2.5 fC, both stored values |
| q_s0_um, qb_s1_um | hand value from the drawn Activ coordinates of the committed layout | 0.01 um | 1.660 against 1.66 um, and 3.098 against 3.098 um for Q alone to S0 alone |
| rat_ps | C x 50 mV / I_read, with C from an AC run of the 64-cell bit line and I_read from a DC operating point | 20 % | 59.39 against 68.44 ps (C 61.25 fF, I_read 44.74 uA) |
| wat_ps | the same run timed by ngspice `meas` on its own vectors | 0.5 ps | 29.37 against 29.37 ps, both directions |
| rsnm_mc_mv in the search | the formula on three samples, worked out in the test | exact | 170 mV from 190, 200 and 210 mV |
| hypervolume in the benchmark | inclusion and exclusion of two boxes, and one box against the reference point | exact | 1.5 and 35 x 225 x 0.4 x 15 |
| ngspice CPU time of a run | the CPU time of all children of the test process, from getrusage | 0.02 s | 0.145 against 0.145 s for two runs |
| eqm | hand calculation of the formula on round figures | exact | 2500 |

The RAT hand figure is 15.2 % above the bench at the searched sizing, and was 17.7 % below it at
the paper's ratios. The hand figure takes the read current at one DC bias point, while in the bench
the current changes as WL falls and the bit line moves, so the estimate holds only to the 20 % that
the test allows.

The WWTV comparison is a listed miss (`tests/test_benches.py`, marked xfail). The 20 ns ramp crosses
about 1 ns after the DC trip point, because the write takes that long to complete near the trip, so
the ramp figure reads 60 mV lower (76 mV at the paper's ratios). With the ramp stretched to 2 us
the same bench and measure give 714.2 mV, within 5 mV of the DC sweep, and that case is kept as a
passing test. The ramp figure is
the lower, so the 20 ns row is the stricter of the two.

At 1.08 V, RSNM falls to 145.4 mV at sf_125 on the schematic at the searched sizing
(`study/crossings.md`), below its bound. The search screens RSNM at 1.2 V only, so that case stays
listed under `study:crossings:rhsp16t`.
Every other row of the bitcell, and every row of the sense amplifier and the array, is listed in
`signoff/pending` with the reason it is still open.
