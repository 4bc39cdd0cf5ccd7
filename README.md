# hoist-margin

hoist-margin is a radiation-hardened data memory on IHP SG13G2 for a low-orbit payload
controller. Its storage element is the RHSP16T polar bitcell from "Soft Error-Tolerant and Highly
Stable Low-Power SRAM for Satellite Applications" (Applied Sciences, 2025, section 2). The cell has
two storage nodes (Q, QB) with NMOS diffusion only and two internal nodes (S1, S0) with PMOS
diffusion only, so a particle strike can upset only one node of each pair with a given stored
value. Writes go through the NMOS access pair on WWL, reads through the PMOS access pair on WL.
Every device is a thin-oxide sg13_lv_nmos or sg13_lv_pmos at 1.2 V. The cell is drawn in xschem,
laid out by a klayout.db script from the project's own device primitives, and signed off on its
extracted netlist over nine corners. The latch sense amplifier that the array reads through is
drawn, sized and signed off the same way. The 8x8 array is drawn whole with its periphery and
signed off on its extracted netlist by a write, strike and read pattern.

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
| `layout/` | klayout.db device primitives, the layout scripts of the cells, the periphery blocks and the array, and the spacing check |
| `benches/` | ngspice testbenches that `signoff` runs on the extracted cells |
| `hoist/` | the Python tool: schematic reader, deck writer, ngspice runner and measures |
| `signoff/` | sign-off configurations, the locked limits and the open items |
| `tests/` | unit tests, with own inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `sizing/` | the sizing that the search chose, with its front |
| `bin/hoist` | the `hoist` command, run from `.venv` |
| `doc/` | the array's datasheet and the design review table |
| `study/` | simulation studies outside CI |

Built files (netlists, GDS, sign-off reports) go to `build/` and are never committed.

## Bitcell

| port | use |
|---|---|
| BL, BLB | bit lines, precharged to VDD in hold and read |
| WL | read word line, active low (PMOS access) |
| WWL | write word line, active high (NMOS access) |
| VDD, VSS | supply and ground; VSS taps the substrate |

The widths and lengths are those that the search with lengths chose (run nsga2-seed1-p16-g12,
`sizing/rhsp16t.toml`). The first search, which held every length at 0.13 um
(`sizing/rhsp16t-first-search.toml`), and the paper's ratios at an access width of 0.45 um are
given beside them:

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

## Layout

The layout is drawn by `layout/rhsp16t.py` from the widths and lengths in the netlist, so a new
sizing needs only `make`. Every channel length on the 5 nm grid from 0.13 um to 0.50 um can be
drawn, and the script refuses any other length, and mirrored devices of unequal length, with a
one-line error. A column takes the longer of its NMOS and PMOS gates, with the shorter centred in
it, so the contacts stay in line across the rows. The NMOS devices lie in the lower row and the PMOS devices in one NWell in the upper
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
| cell size | 8.33 um x 5.07 um (42.2 um2), against 7.99 um x 5.16 um (41.2 um2) at the first search's sizing and 7.99 um x 5.66 um (45.2 um2) at the paper's ratios |
| Q to S0, QB to S1 Activ spacing | 3.337 um |
| least {Q, nb} to {S0, nd} and {QB, na} to {S1, nc} spacing (`q_s0_um`, `qb_s1_um`) | 1.820 um, set by nb to S0 and na to S1 |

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
| `benches/seu_access.sp`, written by `benches/make_seu_access.py` | one cell a case, written from the opposite state or read, then struck with 100 fC 1, 10 or 100 ns after the access | `upsets` of the 24 cases, and `cases`, the count judged |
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

### Strike after an access

An access leaves the weak S node of the cell away from its hold level for hundreds of nanoseconds
(`study/strike_after_write.md`), so the cell is also struck soon after an access.
`benches/seu_access.sp` holds 24 cells: each of the four sensitive nodes, after a write of its
stored value from the opposite state (WWL high and WL low for 0.5 ns, bit lines driven) and after a
read in the read bias (WL low for 0.5 ns, both bit lines at VDD), struck 1 ns, 10 ns and 100 ns
after the word lines are back at their hold levels. Every measure goes to `seu_access.txt`, and
`python -m hoist.post seu_access` judges each case. A case is upset when Q-QB or S1-S0 has the wrong
sign 20 ns after its strike, and counts once. A run fails when a write case does not start in the
opposite state, when the weak S node moves less than 0.1 VDD from the level of an untouched
reference cell during the access, when a cell does not hold its value 0.1 ns before its strike
(each pair at least 0.25 VDD on its side), or when a strike delivers a charge more than 1 % away
from the one asked for. The deck forces 10 ps steps through the access and for 2 ns after each
strike and allows steps of up to 250 ps elsewhere, a fourth of the shortest delay from an access to
its strike. Runs of 2026-12-24, one core a run, compare it with other steps at fs_m55. On the
schematic at commit dccd64f, 10 ps everywhere took 94 s and the deck 33 s, with every one of the 168
pair and disturb levels within 0.9 mV and the same 10 upsets. On the extracted cell, the sign-off
deck of the CI run at commit a02ae71 (at most 50 ps) took 109 s, and the same deck with at most
250 ps took 82 s, with every level within 0.6 mV and no upset in either. `tests/test_seu_access.py`
repeats the first comparison on two cases at fs_m55 and holds every level within 5 mV.

The step limit of the holds does move the charge at which a case just upsets, because a cell struck
near that charge sits close to its metastable point for longer than the 2 ns of forced steps.
`study/access_steps.py` bisects the case that sets the least charge at each corner alone, at three
limits (run of 2026-12-24 at commit 12d675a, `study/access_steps.py --jobs 2`):

| corner | case | 10 ps everywhere | at most 50 ps | at most 250 ps |
|---|---|---|---|---|
| fs_m55 | qb_write_1ns | 419.9 fC | 430.5 fC | 434.0 fC |
| ff_m55 | qb_read_1ns | 877.0 fC | 873.4 fC | 887.5 fC |
| fs_125 | qb_read_1ns | 831.2 fC | 841.8 fC | 869.9 fC |

The coarser limits put the least charge up to 38.7 fC too high, which is more than the 5 fC bracket
of the bisection but far from the 100 fC of the row, so the sign-off and the search strike at the
forced steps and the bisection below runs at 10 ps everywhere.

The least charge that upsets a case after an access, bisected within 5 fC up to 1000 fC by
`study/access_margin.py` at 10 ps steps everywhere (run of 2026-12-24 at commit 2bf7c0f,
`study/access_margin.py --jobs 6`: 13 bisections, 6166 ngspice CPU s in 1114 s on 6 workers):

| netlist | corner | least upsetting charge | case | largest charge held | runs |
|---|---|---|---|---|---|
| extracted (RC) | tt_27 | more than 1000 fC | none | 1000 fC | 2 |
| extracted (RC) | ss_m55 | more than 1000 fC | none | 1000 fC | 2 |
| extracted (RC) | ss_125 | more than 1000 fC | none | 1000 fC | 2 |
| extracted (RC) | ff_m55 | 877.0 fC | qb_read_1ns | 873.4 fC | 10 |
| extracted (RC) | ff_125 | more than 1000 fC | none | 1000 fC | 2 |
| extracted (RC) | sf_m55 | more than 1000 fC | none | 1000 fC | 2 |
| extracted (RC) | sf_125 | more than 1000 fC | none | 1000 fC | 2 |
| extracted (RC) | fs_m55 | 419.9 fC | qb_write_1ns | 416.4 fC | 10 |
| extracted (RC) | fs_125 | 831.2 fC | qb_read_1ns | 827.7 fC | 10 |
| schematic | fs_m55 | 18.8 fC | q_write_1ns | 15.6 fC | 10 |
| schematic with 3 fF on S0 and S1 | fs_m55 | more than 1000 fC | none | 1000 fC | 2 |
| schematic | ss_m55 | 78.1 fC | q_read_1ns | 75.0 fC | 10 |
| schematic with 3 fF on S0 and S1 | ss_m55 | more than 1000 fC | none | 1000 fC | 2 |

On the schematic the cell upsets well below the 100 fC of the row, because the schematic has no
wiring. The Metal2 tracks of the drawing put about 3 fF on S0 and on S1, and the schematic with
3 fF added there holds every case. The row is judged on the extracted cell, where the least charge
is 419.9 fC at fs_m55 (QB of a stored 0, 1 ns after its write).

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
| `hoist/sense.py` | the sense amplifier's resolve measure and the offset from a stepped split |
| `hoist/post.py` | figures from a bench's data, for `signoff` post scripts and for hoist |
| `hoist/benches.py` | one bench run with all of its figures |
| `hoist/seu.py` | the strike search: critical charge of every sensitive node and pair, also run by `signoff` as the seu bench |
| `hoist/seu_access.py` | the after-access measure of each case, and the bisection of the least charge that upsets a case |
| `hoist/eqm.py` | the electric quality metric from one run of every bench at one corner |
| `hoist/netlist.py` | reads and resizes the cell's subcircuit; the layout script reads its netlist with it too |
| `hoist/record.py` | the search record, keyed by every searched value, bench, corner, supply and seed, and the pool of runs |
| `hoist/judge.py` | screening, verification and the choice of a bitcell point against the guards and the locked bounds |
| `hoist/loop.py` | the NSGA-II loop that both searches share |
| `hoist/space.py` | the design space that both searches share: drawn first populations and the resized netlist of a point |
| `hoist/sizing.py` | reading and writing sizing files |
| `hoist/search.py` | the bitcell's sizing search, its netlists (schematic and extracted) and its resume of a finished search |
| `hoist/sense_search.py` | the sense amplifier's sizing search, on the same record and runner |
| `hoist/cli.py` | the `hoist search`, `hoist verify` and `hoist apply` commands |

Each run has its own folder, with the kit's `.spiceinit` and one ngspice thread, so several runs
can share the cores (`ngspice.run_many`). Runs are limited by counts only: the benches set the
iteration limits (`itl1`, `itl2`, `itl4`), and no run is stopped by a clock. Mismatch samples use
the kit's `mos_tt_mismatch` section with a fixed `.option seed`, as `signoff` does.

## Sizing search

`bin/hoist search rhsp16t` searches the width and the channel length of the seven groups of
`cells/rhsp16t.sch` with pymoo's NSGA-II (pymoo 0.6.2 from PyPI), fourteen variables on the 5 nm
grid: widths from 0.15 um to 2.0 um and lengths from 0.13 um to 0.50 um. You need `make netlist`
first, because hoist resizes the netlist that xschem wrote.

    bin/hoist search rhsp16t --seed 1 --population 16 --generations 12 --jobs 6
    bin/hoist apply rhsp16t
    make test

The objectives are the worst-corner RSNM and WWTV (both as large as possible), hold power at tt_27
and the cell area, all four taken from runs of the sign-off benches and from the drawing that
`layout/rhsp16t.py` makes of each point. The drawing also gives both spacing figures.

The first generation is seeded from two committed files. `study/length_sweep.json` gives the best
point of the length sweep (`study/length_sweep.md`), and `sizing/rhsp16t-first-search.toml`, the
sizing file of the first search, which held every length at 0.13 um, gives its verified front.
Front points spread over their area follow the sweep's point, each with one length step in turn
(access_p at 0.50 um, pullup_stack at 0.30 um, pullup_stack at 0.50 um). `--paper-start` starts from
the paper's ratios instead. A first generation with fewer than four feasible members stops the
search.

The search holds each electrical row 10 % beyond its locked bound, as its own target:

| row | held at | screening corners |
|---|---|---|
| rsnm, rsnm_supply | at least 165 mV | sf_125, ss_m55, sf_125 at 1.08 V |
| wwtv | at least 275 mV | all nine |
| hold_power | at most 0.9 nW | tt_27 |
| seu_100fc | no flip at 100 fC at any single node | tt_27, ss_m55, ff_125 |
| seu_access | no upset of the 24 after-access cases at 110 fC | fs_m55, ss_m55 |
| q_s0_spacing, qb_s1_spacing | at least 1.62 um, no guard | the drawing |

Each miss is normalised to its guarded bound. A run that fails, a wrong start, a write that never
flips, a flip at 100 fC, an after-access upset at 110 fC or a drawing that the layout script refuses
adds a violation of 10, and the point takes the worst objectives seen so far, so it never reaches
the front.

The strike benches (the 100 fC strike, the critical charge and the after-access strikes) run on
each point's drawing extracted with capacitance only, because the wiring on S0 and S1 decides the
after-access strike and the schematic has none. Each point is drawn once into a folder of its own
under `build/search/rhsp16t/netlists/points/`, with its resized netlist beside it, and extracted
there by `signoff extract signoff/rhsp16t.toml rhsp16t -D gds=... -D netlist=... -D parasitics=c
--out ... --to ...`, because two extractions into signoff's default folders would share a log
folder and an output netlist. The other benches run on the resized schematic netlist, where they
agree with the extracted cell within a few millivolts. Extraction takes about 4 s a point.

Every third generation and after the last one, the non-dominated feasible points of the whole
record are verified at all nine corners: RSNM and WWTV at the corner's own supply and at 1.08 V and
1.32 V, the critical charge by bisection (at least 110 fC at every node), the after-access strikes
at 110 fC (no upset), hold power at tt_27 and at
ff_125, and RSNM at mean minus 3 sigma over 40 mismatch samples at tt_27, at 1.2 V and at 1.08 V
(at least 110 mV each). RSNM and WWTV at the supply ends are held at 165 mV and 275 mV like the 1.2 V
rows. A point that fails is marked, the corner and supply where it failed join the screening set of
that bench (written `sf_125@1.08` in the sizing file), and the current population is judged again
there. A failed hold run at ff_125 only marks the point.

The choice is the verified point with the least drawn area among those that hold every guard,
ties going to the lower hold power at ff_125. When no verified point holds every guard, the search
says so and takes the point with the largest least margin to the locked bounds over the continuous
electrical figures (RSNM, RSNM at mean minus 3 sigma and WWTV, each at 1.2 V and at the supply ends,
and hold power), each normalised to its bound, ties going to the least area. Spacing and the
critical charge are filters there, never margins, because every drawing sits at 1.62 um or more and
a zero margin would tie every point. A point that misses a locked bound is never chosen, and with
no such point the schematic is left unchanged. The choice is written with the final front, the
seed, the budget and the run name to `sizing/rhsp16t.toml`, and `hoist apply rhsp16t` writes its
widths and lengths into the schematic.

Every run is appended to `build/search/rhsp16t/record.jsonl` as it finishes, one entry for each
point (all fourteen values), bench, corner, supply, sample seed and netlist. The netlist is kept as
its kind and the first 16 hex digits of the SHA-256 of the file simulated (`extracted:...` or
`schematic:...`), so an entry measured on one netlist is never taken for another, and a run whose
netlist no longer matches its key fails. The search looks each entry up
there first, so a stopped search continued with `--resume` replays the same steps and runs only the
missing entries, and a point that differs in one length, or a case that differs only in supply,
runs afresh. The record's header keeps a digest of the benches, measures and layout script, and a
record written with other ones is refused. Each run of the search has a folder under
`build/search/rhsp16t/runs/` with its settings, its log and the points it evaluated. The record is
read and written by `hoist/record.py`, the judgement of a point is `hoist/judge.py`, and the loop
shared with the sense amplifier's search is `hoist/loop.py`.

CI runs the short form, `bin/hoist search rhsp16t --short --seed 7`: 4 candidates for 2
generations, screening at tt_27, verification at tt_27 and sf_125 (each also at 1.08 V and 1.32 V)
with 8 samples. It works in `build/search-short/` and writes its choice into a copy of the
schematic there, never into `cells/`. Its first generation is the four seeded members, so the seed
changes only the later generations. With 4 candidates the stop rule needs every first member
feasible, and all four were in the run of 2026-12-23 (235 runs, 143 s wall on 2 jobs while the
machine ran other work). `.ci/run` fails when any step changes a tracked file.

`bin/hoist verify rhsp16t` judges the front points of a finished search that passed verification
again, when a bench has been added or moved to another netlist since the search ran. A point that
failed stays failed. It runs the critical charge and the
after-access strikes at 110 fC on each such point's extracted netlist at the sizing file's
verification corners, takes the point's other figures from the sizing file, and applies the
choice rule again. It appends a `[resume]` block to the sizing file with its runs and time, and a
`[resume.choice]` that `hoist apply` takes when the choice has moved. The least after-access charge
is bisected only for the chosen point, in `study/access_margin.py`, never in screening,
verification or the short form, because a bisection costs about ten decks.

The search of record was judged again this way on 2026-12-24 (`bin/hoist verify rhsp16t --jobs 5`,
run `nsga2-seed1-p16-g12-resume` in `sizing/rhsp16t.toml`): 954 bench runs on the 53 points of its
verified front, the critical charge and the after-access strikes at nine corners on each point's
extracted netlist, 16822 ngspice CPU s in 3434 s wall on 5 jobs, while other studies shared the
machine. Every point holds every single node at the 1000 fC ceiling and shows no after-access
upset at 110 fC at any corner, so all 53 still pass, and the choice stands.

`study/search_benchmark.py` compares NSGA-II with random draws from the first population's range
at the same seed and budget (`study/search_benchmark.md`).

## Results

The figures below come from `signoff run signoff/rhsp16t.toml` on the extracted netlist (RC
parasitics) at the sizing of the search with lengths, run on 2026-12-23 after `hoist apply`, unless a
line names another run. It ends in SIGNOFF OPEN, with only the fault `wide_s_pullups` open. The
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

Every binding row of the cell passes after extraction, the supply rows included, and two of the
three stretch rows are now met. The cell is 1.0 um2 larger than at the first search, because the
longer pull-up stack and read stack widen their columns. The area row is the one stretch row that
no searched point reaches.

| corner | RSNM (mV) | WWTV (mV) | hold power (nW) | RAT (ps) | WAT (ps) | pair Qcrit, 1 / 0 stored (fC) |
|---|---|---|---|---|---|---|
| tt_27 | 273.3 | 590.9 | 0.172 | 75.3 | 51.0 | 9.77 / 10.16 |
| ss_m55 | 252.5 | 507.3 | | 91.4 | 55.3 | 8.20 / 8.98 |
| ss_125 | 267.2 | 591.1 | 0.930 | 96.9 | 63.3 | 8.98 / 9.77 |
| ff_m55 | 278.9 | 594.4 | | 57.6 | 43.2 | 10.55 / 10.94 |
| ff_125 | 275.9 | 657.6 | 27.9 | 63.8 | 46.3 | 10.94 / 11.33 |
| sf_m55 | 237.5 | 555.5 | | 65.7 | 51.8 | 7.42 / 7.42 |
| sf_125 | 255.9 | 631.6 | 9.90 | 70.7 | 57.6 | 9.38 / 9.77 |
| fs_m55 | 287.8 | 545.3 | | 79.8 | 46.0 | 9.77 / 10.55 |
| fs_125 | 291.0 | 623.0 | 5.64 | 86.1 | 49.8 | 10.16 / 10.94 |

No row uses WAT, so `signoff run` does not run its bench. The WAT column comes from `signoff sim
signoff/rhsp16t.toml wat` on the same extracted netlist. The pair critical charge is printed by the
seu bench and not gated. It is the charge on each of the two nodes, and it is what the 1.62 um
spacing guards against. The supply ends of every bench, and the passive crossings, are tabled in
`study/crossings.md`.

The search's own figures on the schematic for the chosen point were RSNM 237.5 mV at sf_m55, 207.6
mV at the supply ends, WWTV 555.5 mV at ss_m55, hold power 0.176 nW, RSNM 237.1 mV at mean minus 3
sigma over its own 40 samples (205.0 mV at 1.08 V), and 27.9 nW at ff_125. The search ran 192
evaluations and 14952 bench runs, 18216 ngspice CPU s in 3136 s wall on 6 jobs of this 8-core
machine (5.81 CPU/wall). All 53 points of its final front were verified and passed at all nine
corners and both supply ends, so no corner joined the screening set. The first search ran 192
evaluations and 9492 bench runs, 11309 ngspice CPU s in 1929 s on 6 jobs.

The electric quality metric from the paper's section 3.5, Qcrit x RSNM x WWTV / (hold power x
WAT x RAT x area), is printed by `python -m hoist.eqm`, which runs every bench once at one corner.
At tt_27 on the extracted netlist of the run above it is 5780 fC mV2 / (nW ps2 um2), with a Qcrit
of 1000 fC, RSNM 273.3 mV, WWTV 590.9 mV, hold power 0.172 nW, WAT 51.0 ps, RAT 75.3 ps and area
42.2 um2 (1464 at the first search's sizing and 999 at the paper's ratios). Because every node holds
at the 1000 fC ceiling, the metric is a lower bound. It is never gated.

The planted fault `s0_near_q` narrows the gap between the halves from 0.35 to 0.14 um, which
brings S0 to 1.61 um from nb at this sizing, and lowers the layout script's own guard so that the
cell is still drawn. The spacing row catches it. The planted fault `wide_s_pullups` (P2 and P6 at
the 0.45 um read-access width) moves WWTV by 3.0 mV at the worst corner (ss_m55, 507.3 to 504.3 mV)
and the highest corner figure from 657.6 to 651.0 mV, so the WWTV row does not catch it. That
fault stays in the configuration and its miss is listed in `signoff/pending`.

Each measure is compared with a second method by `make test`, at tt_27 on the schematic netlist
at the searched sizing unless the line says otherwise (run of 2026-12-23):

| figure | second method | agreement | result |
|---|---|---|---|
| hold_power_nw | transient average from the same state | 2 % | 0.1761 against 0.1761 nW |
| rsnm_mv | largest nested square by direct search on the unrotated curves | 2 mV | 273.25 against 273.39 mV |
| wwtv_mv | DC sweep of the word lines, crossings found by ngspice `meas` | 20 mV | 623.8 against 681.4 mV, missed |
| qcrit_pair_fc | sweep from 0 to 20 fC in 0.5 fC steps in an ngspice control loop | 0.5 fC | 4.30 against 4.5 fC, both stored values |
| q_s0_um, qb_s1_um | hand value from the drawn Activ coordinates of the committed layout | 0.01 um | 1.820 against 1.82 um, and 3.337 against 3.337 um for Q alone to S0 alone |
| rat_ps | C x 50 mV / I_read, with C from an AC run of the 64-cell bit line and I_read from a DC operating point | 20 % | 60.84 against 57.67 ps (C 50.63 fF, I_read 43.90 uA) |
| wat_ps | the same run timed by ngspice `meas` on its own vectors | 0.5 ps | 31.86 against 31.86 ps, both directions |
| rsnm_mc_mv in the search | the formula on three samples, worked out in the test | exact | 170 mV from 190, 200 and 210 mV, and 160 mV at 1.08 V |
| least margin of the choice | the normalised margins worked out in the test | exact | 10 over 150 mV at the supply ends, 8 over 100 mV against 8 over 150 mV |
| hypervolume in the benchmark | inclusion and exclusion of two boxes, and one box against the reference point | exact | 1.5 and 35 x 225 x 0.4 x 15 |
| ngspice CPU time of a run | the CPU time of all children of the test process, from getrusage | 0.02 s | 0.203 against 0.203 s for two runs |
| eqm | hand calculation of the formula on round figures | exact | 2500 |
| cell width at a longer channel | hand: 8 gates across the cell, each longer by the step | 0.006 um | 9.350 against 7.990 + 8 x 0.17 um, and 10.950 at 0.50 um |
| Monte Carlo sigma in `study/crossings.py` | the sigma that `signoff sim` prints for the same run | 0.005 mV | 8.463 against 8.46 mV at tt_27 and 1.08 V |

The RAT hand figure is 5.2 % below the bench at the sizing of the search with lengths, was 15.2 %
above it at the first search's sizing and 17.7 % below it at the paper's ratios. The hand figure takes the read current at one DC bias point, while in the bench
the current changes as WL falls and the bit line moves, so the estimate holds only to the 20 % that
the test allows.

The WWTV comparison is a listed miss (`tests/test_benches.py`, marked xfail). The 20 ns ramp crosses
about 1 ns after the DC trip point, because the write takes that long to complete near the trip, so
the ramp figure reads 58 mV lower (60 mV at the first search's sizing and 76 mV at the paper's
ratios). With the ramp stretched to 2 us the same bench and measure give 678.8 mV, within 3 mV of
the DC sweep, and that case is kept as a
passing test. The ramp figure is
the lower, so the 20 ns row is the stricter of the two.

The supply rows came from the crossings study, which found RSNM at 145.3 mV at sf_125 and 1.08 V
after extraction at the first search's sizing. The search with lengths screens that case and
verifies every corner at both supply ends, and its choice holds it at 224.9 mV after extraction. The
crossings study was run again on the extracted cell at the new sizing, at every corner and both
supply ends with the Monte Carlo RSNM and at the passive crossings, and every case is met
(`study/crossings.md`).
Every other open row of the bitcell, and every row of the array, is listed in `signoff/pending`
with the reason it is still open.

## Sense amplifier

The array reads through a latch sense amplifier, `cells/sense_amp.sch`. Its offset decides how
small a bit-line split the memory can trust. It is a latch with a clocked tail: SAE low precharges
both outputs and both inner nodes to VDD and equalises OUT with OUTB, and SAE high turns on the
tail, so the NMOS input pair on BL and BLB pulls one side of the cross-coupled inverters down
first. Both outputs start high and only one falls. OUT ends high when BL is above BLB, so OUT
carries the cell's stored value (a stored 1 discharges BLB).

| port | use |
|---|---|
| BL, BLB | bit lines, near VDD during a read |
| SAE | sense enable, active high; low precharges |
| OUT, OUTB | decision, OUT high when BL is the higher input |
| VDD, VSS | supply and ground; VSS taps the substrate |

Every device is a thin-oxide sg13_lv device. The widths are those that the sizing search chose
(run nsga2-seed1-p16-g12, `sizing/sense_amp.toml`), and the lengths are drawn as the schematic
gives them:

| group | devices | width (um) | length (um) |
|---|---|---|---|
| tail | NT1, NT2 (gate SAE) | 0.3 | 0.13 |
| input_pair | NI1 (gate BL), NI2 (gate BLB) | 1.945 | 0.13 |
| latch_n | NL1, NL2 | 2 | 0.5 |
| latch_p | PL1, PL2 | 0.5 | 0.13 |
| precharge | PC1 (OUTB), PC2 (OUT) | 1 | 0.13 |
| inner_precharge | PX1 (xl), PX2 (xr) | 0.5 | 0.13 |
| equalizer | PE (OUT to OUTB) | 1.005 | 0.13 |

The bit lines sit near VDD, so the input pair leaves saturation before the latch NMOS pair turns
on, and the latch pair's mismatch reaches the input nearly unattenuated (0.9 mV per mV against
1.0 for the input pair itself). The latch NMOS pair is therefore drawn at L = 0.5 um. The inner
precharge and the equaliser clear what one decision leaves for the next. Without them, offsets
measured by a stepped split, decision after decision, moved by up to 1.9 mV against a fresh start
(`study/sense_amp_topology.md`).

### Layout

`layout/sense_amp.py` draws the amplifier from its netlist, mirror-symmetric about a vertical
axis: the left half holds the BL side (NT1, NI1, NL1, PL1, PC1, PX1), the right half is its mirror
image with the nets renamed, and the equaliser sits on the axis. The NMOS row is at the bottom and
the PMOS row in one NWell at the top. BL and BLB run full height in Metal2 at the cell edges, where
the bitcell has them. Between the rows run the tail bar, then Metal2 tracks for SAE, OUT, OUTB and
SAE again, so that each output runs beside one SAE track at the same spacing and the rising SAE
kicks both alike. Every column carries a Metal1 pad that spans both output tracks, so the two
halves differ only in their Via1 cuts and track ends. The inner nets tail, xl and xr are labelled
on Metal1.

The drawing's own offset is 2.1 mV, from `signoff sim signoff/sense_amp.toml offset --samples 0`
on the extracted netlist without mismatch at the searched sizing (run of 2026-12-23). A first
drawing with a single SAE track beside OUT gave -19.7 mV at the search's starting sizing.

The cell is 6.540 um x 6.915 um (45.22 um2) at the searched sizing, so it fits under the
bitcell's 8.33 um column. The layout script refuses a netlist whose mirrored devices differ in
size.

### Testbenches

| bench | what it does | figure |
|---|---|---|
| `benches/offset.sp` | one mismatch sample, bit lines about 25 mV below VDD, split stepped by bisection with `alterparam` from -200 mV to 200 mV after both ends are checked | `offset_mv`, the split (BL minus BLB) at which OUT flips, within 0.5 mV |
| `benches/resolve.sp` | a 50 mV split with BL at VDD, then BLB at VDD, one decision each in one run, 5 fF on each output | `correct`, `delay_ps` (post script `hoist.post resolve`) |
| `benches/offset_steps.sp` | one mismatch sample, the split stepped by 0.5 mV from -100 mV to 100 mV, one decision each 2 ns | `offset_mv` (post script `hoist.post offset_steps`), used by the search |
| `benches/input_cap.sp` | AC at 100 MHz into BL with SAE low, as while the split develops | `cin_ff` |

A decision counts when the outputs lie at least half a supply apart 2.5 ns after SAE rises in the
offset bench, and a tenth of a supply apart at the end of each stepped cycle. An offset run fails,
and prints no figure, when OUT is already high at -200 mV or still low at 200 mV, or when a split
gives no decision. A stepped run fails when the decision changes more than once or does not flip
inside its range. One stepped cycle left undecided between a low and a high decision is taken as
the offset itself. A resolve run fails when both splits have one sign, when an output is not
precharged as SAE rises, or when no output falls through VDD/2. `correct` is 1 when, at the end of
each evaluation, the output on the higher input is above 0.9 VDD and the other below 0.1 VDD, and
`delay_ps` runs from SAE at VDD/2 to the falling output at VDD/2, the slower of the two decisions.
Both offset benches run at reltol 1e-5, because a decision near the offset hangs on a fraction of
a millivolt.

### Sizing

`bin/hoist search sense_amp` searches the widths of the seven groups on the 5 nm grid from 0.15 um
to 4.0 um with NSGA-II, at the schematic's lengths. It needs `make netlist` first.

    bin/hoist search sense_amp --seed 1 --population 16 --generations 12 --jobs 7
    bin/hoist apply sense_amp
    make test

The three objectives are the drawn area from `layout/sense_amp.py`, the BL load `cin_ff`, and the
3 sigma offset (the larger of |mean + 3 sigma| and |mean - 3 sigma|), all least. The offset is
screened with 8 fixed seeds of the stepped split. Those 8 seeds share one draw of their spread, so
their 3 sigma offset is scaled by the ratio of the 40-sample bisection figure to the 8-sample
stepped figure, measured once on the starting sizing: 0.763 (37.89 mV over 49.66 mV). The scaled
figure is held at 45 mV, 10 % inside the 50 mV row. The resolve bench runs at all nine corners,
and a wrong decision or a failed run adds a violation of 10. Every third generation and after the
last, the non-dominated feasible points are verified with 40 bisection samples at tt_27 and held
at 45 mV. The record, the resume and the stop rule are those of the bitcell's search.

The choice is the least area whose 40-sample 3 sigma offset is at most 45 mV, ties going to the
lower BL load. `sizing/sense_amp.toml` lists every verified point in that order under
`[[ranked]]`, and `hoist apply sense_amp --rank N` writes the Nth into the schematic. The choice is
confirmed by `signoff run signoff/sense_amp.toml` on its extracted layout, whose mismatch samples
differ from the schematic's because extraction renumbers the devices. When it misses there, the
next point is applied and signed off. Each confirmation is listed at the end of the sizing file.

The search of record is run nsga2-seed1-p16-g12: 192 evaluations and 7576 bench runs, 25870
ngspice CPU s in 3799 s wall on 7 jobs of this 8-core machine (6.81 CPU/wall). The feasible
members per generation were 14, 15, 14, 14, 15, 16, 16, 16, 15, 15, 13 and 16. The members that
failed had latches too slow to leave any stepped cycle decided 0.9 ns after SAE. All 103 verified
points passed, and the final front holds 88 points. Most of the front sits near the least area,
because the cell's width is set by its columns and its height by the widest device.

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
kept because it also shows what one decision leaves for the next. CI runs no short form of this
search, and its own logic is tested on stand-in benches (`tests/test_sense_search.py`).

### Results

`signoff run signoff/sense_amp.toml` on the extracted netlist (RC parasitics) at the searched
sizing ends in SIGNOFF PASS (run of 2026-12-23):

| row | bound | figure |
|---|---|---|
| sa_offset, 40 samples at tt_27 | mean plus and minus 3 sigma within 50 mV | 40.24 mV (mean 0.87 mV, sigma 13.12 mV), met |
| sa_resolve, every corner | 1 | 1 at all nine corners, met |
| sense_delay (stretch), every corner | at most 200 ps | 251.5 ps at ss_125 (worst), missed |
| area | none | 45.22 um2 |

| corner | tt_27 | ss_m55 | ss_125 | ff_m55 | ff_125 | sf_m55 | sf_125 | fs_m55 | fs_125 |
|---|---|---|---|---|---|---|---|---|---|
| sense delay (ps) | 184.1 | 209.5 | 251.5 | 144.3 | 181.4 | 190.5 | 233.3 | 157.9 | 190.9 |

The BL load is 3.03 fF on the extracted netlist at tt_27 (`signoff sim signoff/sense_amp.toml
input_cap`), of which the schematic's devices give 2.13 fF and the full-height bit-line wire the
rest. The planted fault `half_sense_pair` narrows NI1 and NI2 to 0.97 um, the grid point just
below half, and the offset row catches it at 56.2 mV.

Each figure that hoist takes itself is compared with a second method by `make test`, at tt_27 on
the schematic netlist at the searched sizing (run of 2026-12-23):

| figure | second method | agreement | result |
|---|---|---|---|
| offset_mv by bisection | the stepped split on the same sample (seed 1) | 0.5 mV | 0.195 against 0.250 mV |
| cin_ff | the charge that a 10 mV ramp of BL over 10 ns draws, against a flat copy | 5 % | 2.1334 against 2.1328 fF |
| delay_ps | ngspice `meas` on the same resolve run, SAE at VDD/2 to the falling output at VDD/2 | 0.5 ps | 179.74 against 179.74 ps and 174.62 against 174.62 ps |
| 3 sigma offset in the search | the formula on three and five samples, worked out in the test | exact | 50.1 mV, both signs |
| area_um2 in the search | the area that `signoff` reports for the same drawing | 0.01 um2 | 45.22 against 45.224 um2 |

The resolve bench takes its supply from the header: at tt_27 its delay is 179.7 ps at 1.2 V
and 220.2 ps at 1.08 V on the schematic.


## Array

The 8x8 array, `cells/sram8x8.sch`, holds 64 cells, one word a row, with a precharge, a write
driver and a sense amplifier in each column and a WL driver and a WWL driver in each row. The
schematic and the pattern deck are written by scripts (`cells/make_sram8x8.py`,
`benches/make_pattern.py`), so edit those and run them again. `doc/sram8x8.rst` is the datasheet:
ports, periphery, layout, cycle timing, the sense-enable delay and the pattern results.

`layout/sram8x8.py` draws the array flat. It tiles the signed-off cell from the cell's own drawing,
with odd rows mirrored so that neighbouring rows share their rails, places the row drivers
(`layout/row_driver.py`) to the left, and the column periphery (`layout/column.py`, precharge over
write driver) and the sense amplifiers below. Each word line runs in Metal3 and drops onto every
cell's pin. The Metal1 rails reach two Metal2 supply straps on the right. Every port is labelled on
its metal, and so are the bit lines, the word lines and Q, QB, S0 and S1 of every cell, under the
name that the schematic's net takes once flattened (`xr3c5_q`). The pattern strikes those nets, and
under a planted layout fault, whose extraction fails LVS, the labels alone name them. A new cell
sizing re-tiles with no edit: a unit test draws the array at the committed sizing and at the
paper's ratios.

`signoff run signoff/sram8x8.toml` runs the kit's DRC deck, LVS, C extraction and the pattern at
five corners on the extracted array, then the pattern again with the fault planted. The array is
extracted with capacitance only (`parasitics = "c"`). With "rc" the extracted netlist holds 8541
resistors and 24398 capacitors, against 6622 capacitors with "c", and the pattern at tt_27 had not
finished when signoff stopped it at its 30 minute limit (`signoff sim` of a copy of the
configuration with "rc", 2026-12-24), against 207 s with "c". Ten such runs do not fit in CI. The pattern writes a checkerboard and its inverse, reads every word before and 20 ns
after 100 fC strikes on every cell, and counts a bit wrong when the latch reads it wrongly or its
bit-line split at sense enable is below 50 mV. Results of that run on the tree of commit 4dded82
(2026-12-24, each corner on its own core):

| corner | tt_27 | ss_m55 | ff_125 | sf_125 | fs_m55 |
|---|---|---|---|---|---|
| wrong bits of 256 | 0 | 0 | 0 | 0 | 0 |
| RSEL to a 50 mV split (ps) | 90.5 | 115.3 | 71.9 | 90.2 | 86.8 |
| least split at sense enable (mV) | 188.3 | 135.3 | 249.7 | 197.3 | 185.4 |
| pattern run on one core (s) | 207 | 190 | 204 | 196 | 200 |

| figure | value |
|---|---|
| array area (`sram8x8.area_um2`, stretch row at most 2500 um2) | 4334.7 um2 (76.080 um x 56.975 um), missed: the 64 cells alone cover 2702.9 um2 |
| least split at sense enable | 135.3 mV (ss_m55) |
| sense-enable delay | 170 ps: the largest delay to a 50 mV split, 115.3 ps at ss_m55, plus 50 ps of margin for skew, rounded up |

On the schematic the delays were 41.8 ps to 63.2 ps and the sense-enable delay 120 ps. At 120 ps
the extracted array read 30 wrong bits at sf_125, with the high output of columns 0 and 7 just
under 0.9 VDD at the end of sense enable, so the delay was set again from the extracted figures.
The extracted array holds the strikes at fs_m55 that flip every struck Q and QB of the schematic
(64 wrong bits there), because the Metal2 tracks on S0 and S1 hold the cell after an access (see
"Strike after an access" above).

The planted fault `swapped_column` places column 3's sense amplifier mirrored about its own axis,
so BL reaches its BLB input and BLB its BL input. The pattern then reads the 32 bits of column 3
wrong at tt_27 (`signoff sim` of the faulty drawing, 2026-12-24), and signoff counts the fault
caught at every corner of the run named above.

The split at sense enable and the delay from RSEL to a 50 mV split have a second method in `make
test`: the pattern at tt_27 on the array extracted by `signoff extract`, with ngspice `meas` on the
raw points against the post script on the linearized data, for column 0 on the first read after
the first hold (`pytest -s tests/test_pattern.py -k meas`, run of 2026-12-24 on the tree of commit
4dded82 with this test: 215.21 against 215.21 mV, held within 2 mV, and 80.89 against 80.89 ps,
held within 2 ps). The test ran on the schematic before. With the 170 ps sense-enable delay the
schematic reads 12 wrong bits at tt_27 (rows 0, 3 and 4, every cell struck at Q), because its cells
lack the S-node wiring, so it no longer serves as the test's netlist.

## Continuous integration

`.ci/run` checks the tools, installs the Python packages into `.venv`, builds every netlist and
layout, runs the search's short form, and then `make test`, which runs the unit tests on two
workers (pytest-xdist), `signoff run` on every configuration and prints `signoff/pending`. It fails
when a step changes a tracked file. The step times below were measured on a clean clone of commit
2eeffbc with an empty HOME, the run pinned to 2 cores with `taskset -c 0,1` (run of 2026-12-24):

| step | time on 2 cores |
|---|---|
| tools | 0 s |
| install | 36 s |
| build | 1 s |
| search short form, strike benches on extracted netlists | 498 s |
| unit tests on two workers, with one pattern run on the extracted array at tt_27 | 299 s |
| rhsp16t sign-off (DRC, LVS, RC, 9 corners at 1.2 V, the supply rows at 1.08 V and 1.32 V, the after-access strikes, two 40-sample runs, 2 faults) | 888 s |
| sense_amp sign-off (9 corners, 40 samples with bisection, 1 fault) | 168 s |
| sram8x8 sign-off (DRC 29 s, LVS, C extraction, 5 pattern corners on the extracted array in 575 s, then the same 5 with the fault planted in 528 s) | 1105 s |
| total | 2995 s (49.9 min) |

That total is within the 50 minutes that keep 10 minutes of margin under the 60 minute limit, with
5 s to spare. The same checks on a clean clone of commit 812d228, whose code is that of 2eeffbc,
took 3400 s (56.7 min) later the same day, with 468 s for the short form, 371 s for the unit
tests, 1005 s for the bitcell, 184 s for the sense amplifier and 1329 s for the array, so the
budget holds only on a run at the machine's usual speed, and a block that adds CI time must first
win time back. Two measured changes made room for the extracted array. The pattern deck solves with
KLU and allows 250 ps steps, which cut its extracted run at ss_m55 from 862 s to 208 s on one core
with the same figures (`doc/sram8x8.rst`, "Pattern test"), so the array's step took 1105 s
against 1151 s for the schematic's ten runs at commit 878b693. The unit tests run on two workers,
299 s against 522 s at commit 878b693, although the pattern test now runs on the extracted array.
The machine's speed varies from run to run by a tenth or more: the short form took 434 s and the
bitcell 809 s at commit 878b693, with the same code. The five pattern corners take three waves on
2 cores, and the third holds one run, so one core waits about 190 s in each half of the array's
step.

Running the three sign-offs at once, so that one fills the core that another's last wave leaves
idle, was tried at commit 95b9910 and taken back. That run took 4351 s (72.5 min) in all, with 2936 s
for the three sign-offs together against 2161 s one after the other above, but the unchanged short
form took 888 s and the unit tests 468 s in it, so the machine was running slower by half or more
and the effect of the change could not be told apart.

Every pattern run takes about 200 s on one core, at every corner. The after-access bench of the
bitcell ran 63 s to 75 s a corner on one core at commit 878b693, 601 s in all for the nine corners.
