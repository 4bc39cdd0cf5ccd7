# hoist-margin

hoist-margin is a radiation-hardened data memory on IHP SG13G2 for a low-orbit payload controller.
It is built from three blocks, each drawn in xschem, laid out by a klayout.db script from the
project's own device primitives and signed off on its extracted netlist.

| block | schematic | design | datasheet |
|---|---|---|---|
| rhsp16t | `cells/rhsp16t.sch` | the RHSP16T polar bitcell from "Soft Error-Tolerant and Highly Stable Low-Power SRAM for Satellite Applications" (Applied Sciences, 2025, section 2) | `doc/rhsp16t.rst` |
| sense_amp | `cells/sense_amp.sch` | latch sense amplifier with a clocked tail, through which the array reads | `doc/sense_amp.rst` |
| sram8x8 | `cells/sram8x8.sch` | 8x8 array of the cell, one word a row, with its precharge, write drivers, sense amplifiers and word-line drivers | `doc/sram8x8.rst` |

Every device is a thin-oxide sg13_lv_nmos or sg13_lv_pmos at 1.2 V. The Python tool `hoist` writes
the testbench decks, takes the figures from what ngspice wrote and runs the sizing searches of the
bitcell and the sense amplifier, so that the search and the sign-off judge the same figure.

## Set-up

The machine must provide `signoff` (the project's sign-off command), ngspice, xschem, Magic, Netgen,
KLayout, Icarus Verilog, GNU make, Python 3.11 and the IHP SG13G2 kit under `$PDK_ROOT` (default
`/opt/pdk`). `signoff` is a tool that the project needs and does not install, so it must be on the
machine before you start. Icarus Verilog comes from the Debian package `iverilog`, which `.ci/run`
installs with apt-get. `make model` takes its `/usr/bin/iverilog` and `/usr/bin/vvp` even when
another version comes first on the PATH, and the variables `IVERILOG` and `VVP` choose others. The
Python packages pinned in `requirements.txt` are installed into `.venv` by the Makefile.

To build every view and sign off every block at the committed sizing (the widths and lengths that
the schematics hold):

    make

To run the unit tests and the model check, then `signoff run` on every configuration, and print the
open items:

    make test

Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is listed in `signoff/pending`, which `make test` prints at the end. A run
that ends in `SIGNOFF FAIL` or `SIGNOFF ERROR` stops make.

## Flow

Each block passes through the same steps. Built files go to `build/` and are never committed. The
LEF abstracts are copied to `lef/` and the datasheets are written to `doc/`, and both are committed.

| step | tool | reads | writes |
|---|---|---|---|
| schematic | xschem | | `cells/NAME.sch` |
| netlist | xschem | `cells/NAME.sch` | `build/netlist/NAME.spice` |
| sizing | `bin/hoist` | `build/netlist/NAME.spice` | `sizing/NAME.toml`, then the schematic's widths and lengths |
| layout | `layout/NAME.py` (klayout.db) | `build/netlist/NAME.spice` | `build/gds/NAME.gds` |
| LEF abstract | `layout/lef.py` | `build/gds/NAME.gds` | `build/lef/NAME.lef`, committed as `lef/NAME.lef` |
| Verilog model | Icarus Verilog | `verilog/NAME.v` | `build/verilog/` |
| sign-off | `signoff` | `signoff/NAME.toml` and the built views | `build/signoff/NAME/`, `build/NAME.signoff.txt` |
| datasheet | `doc/make_datasheet.py` | `build/signoff/NAME/`, `doc/src/NAME.rst` | `doc/NAME.rst`, `doc/img/` |

The make targets run these steps for every block:

| command | what it does |
|---|---|
| `make` | builds the netlists, layouts and LEF abstracts and signs off every block |
| `make test` | unit tests on two workers, the model check, `signoff run` on every configuration, then `signoff/pending` |
| `make netlist` | netlists of the cells, the periphery and the array from xschem |
| `make layout` | GDS of the bitcell, the sense amplifier and the array |
| `make lef` | LEF abstract of each block from its GDS |
| `make model` | compiles the three Verilog models, failing on any warning, runs the array model through the writes and reads of the sign-off pattern and checks every bit |
| `make datasheet` | writes `doc/NAME.rst` and its plots from the whole sign-off run in `build/signoff/NAME/` |
| `make check-datasheets` | holds every figure of the committed datasheets within 1 % of the run in `build/signoff/NAME/` |
| `make signoff` | `signoff run` on every configuration |
| `make unit` | the unit tests alone |
| `make pending` | prints `signoff/pending` |
| `make clean` | removes `build/` |

The array's schematic and its pattern deck are written by scripts (`cells/make_sram8x8.py`,
`benches/make_pattern.py`), and so are the read and after-access decks of the cell
(`benches/make_rat.py`, `benches/make_seu_access.py`). Edit the script and run it again, rather than
the file it writes.

`signoff` compares the committed abstract `lef/NAME.lef` with the one just built, so copy
`build/lef/NAME.lef` to `lef/` whenever a layout changes. The datasheets are generated and must not
be edited by hand. Edit the template `doc/src/NAME.rst` instead, and run `make datasheet` after a
whole `signoff run` of every block. The generator refuses a partial run. A change to a block is
committed with the datasheet of its own sign-off, because `make check-datasheets` compares the
committed sheet with a fresh run.

## hoist

`bin/hoist` runs the tool from `.venv`. Its commands are:

| command | use |
|---|---|
| `bin/hoist search CELL` | sizing search of rhsp16t or sense_amp, written to `sizing/CELL.toml` |
| `bin/hoist verify rhsp16t` | judges the verified front of a finished search again, after a bench has been added or moved |
| `bin/hoist apply CELL` | writes the choice of `sizing/CELL.toml` into `cells/CELL.sch` (`--rank N` for the Nth ranked sense amplifier point) |

`signoff` calls the post scripts (`python -m hoist.post BENCH`) and the strike search (`python -m
hoist.seu`) itself. `python -m hoist.eqm` prints the electric quality metric from the paper's
section 3.5 at one corner, and it is never gated.

| module | use |
|---|---|
| `hoist/schematic.py` | reads `cells/NAME.sch`: every device with its symbol, W, L, fingers and `group` |
| `hoist/ngspice.py` | writes a deck from a bench at one corner or mismatch sample of the locked limits, and runs ngspice in batch |
| `hoist/measures.py` | RSNM (rotated square and direct search) and write-trip measures |
| `hoist/sense.py` | the sense amplifier's resolve measure and the offset from a stepped split |
| `hoist/pattern.py` | the array pattern's figures: wrong bits, bits read, least split and split delay |
| `hoist/post.py` | figures from a bench's data, for `signoff` post scripts and for hoist |
| `hoist/benches.py` | one bench run with all of its figures |
| `hoist/seu.py` | the strike search: critical charge of every sensitive node and pair, also run by `signoff` as the seu bench |
| `hoist/seu_access.py` | the after-access measure of each case, and the bisection of the least charge that upsets a case |
| `hoist/eqm.py` | the electric quality metric from one run of every bench at one corner |
| `hoist/netlist.py` | reads and resizes the cell's subcircuit, and reads the netlists for the layout scripts |
| `hoist/record.py` | the search record, keyed by every searched value, bench, corner, supply, seed and netlist, and the pool of runs |
| `hoist/judge.py` | screening, verification and the choice of a bitcell point against the guards and the locked bounds |
| `hoist/loop.py` | the NSGA-II loop that both searches share |
| `hoist/space.py` | the design space that both searches share: drawn first populations and the resized netlist of a point |
| `hoist/sizing.py` | reading and writing sizing files |
| `hoist/search.py` | the bitcell's sizing search, its netlists (schematic and extracted) and its resume of a finished search |
| `hoist/sense_search.py` | the sense amplifier's sizing search, on the same record and runner |
| `hoist/cli.py` | the `hoist search`, `hoist verify` and `hoist apply` commands |
| `hoist/model_check.py` | the check of the array model's reads in `make model` |
| `hoist/datasheet_check.py` | `make check-datasheets`, a second reading of the sign-off reports |

Each ngspice run has its own folder, with the kit's `.spiceinit` and one ngspice thread, so several
runs can share the cores (`ngspice.run_many`). Runs are limited by counts only. The benches set the
iteration limits (`itl1`, `itl2`, `itl4`), and no run is stopped by a clock. Mismatch samples use
the kit's `mos_tt_mismatch` section with a fixed `.option seed`, as `signoff` does.

### Bitcell sizing search

`bin/hoist search rhsp16t` searches the width and the channel length of the seven groups of
`cells/rhsp16t.sch` with pymoo's NSGA-II (pymoo 0.6.2 from PyPI), fourteen variables on the 5 nm
grid, with widths from 0.15 um to 2.0 um and lengths from 0.13 um to 0.50 um. You need `make
netlist` first, because hoist resizes the netlist that xschem wrote. The full search, as run for the
committed sizing, and its application:

    bin/hoist search rhsp16t --seed 1 --population 16 --generations 12 --jobs 6
    bin/hoist apply rhsp16t
    make test

The short form runs 4 candidates for 2 generations, screens at tt_27 and verifies at tt_27 and
sf_125 (each also at 1.08 V and 1.32 V) with 8 samples. It works in `build/search-short/` and writes
its choice into a copy of the schematic there, never into `cells/`. Its first generation is the four
seeded members, so the seed changes only the later generations. CI runs it as:

    bin/hoist search rhsp16t --short --seed 7

The objectives are the worst-corner RSNM and WWTV (both as large as possible), hold power at tt_27
and the cell area, all four taken from runs of the sign-off benches and from the drawing that
`layout/rhsp16t.py` makes of each point. The drawing also gives both spacing figures. The first
generation is seeded from the best point of the length sweep (`study/length_sweep.json`) and from
the verified front of the first search (`sizing/rhsp16t-first-search.toml`), each front point given
one length step (`study/length_sweep.md`). `--paper-start` starts from the paper's ratios instead. A
first generation with fewer than four feasible members stops the search, so the short form needs all
four feasible.

The search holds each electrical row 10 % beyond its locked bound, as its own target:

| row | held at | screening corners |
|---|---|---|
| rsnm, rsnm_supply | at least 165 mV | sf_125, ss_m55, sf_125 at 1.08 V |
| wwtv | at least 275 mV | all nine |
| hold_power | at most 0.9 nW | tt_27 |
| seu_100fc | no flip at 100 fC at any single node | tt_27, ss_m55, ff_125 |
| seu_access | no upset of the 24 after-access cases at 110 fC | fs_m55, ss_m55 |
| q_s0_spacing, qb_s1_spacing | at least 1.62 um, no guard | the drawing |

Each miss is normalised to its guarded bound. A failed run, a wrong start, a write that never flips,
a flip at 100 fC, an after-access upset at 110 fC or a drawing that the layout script refuses adds a
violation of 10, and the point takes the worst objectives seen so far, so it never reaches the
front.

The strike benches run on each point's drawing extracted with capacitance only, because the wiring
on S0 and S1 decides the after-access strike and the schematic has none. The other benches run on
the resized schematic netlist, where they agree with the extracted cell within a few millivolts.
Each point is drawn and extracted in its own folder under `build/search/rhsp16t/netlists/points/` by
`signoff extract signoff/rhsp16t.toml rhsp16t -D gds=... -D netlist=... -D parasitics=c --out ...
--to ...`, because two extractions into signoff's default folders would share a log folder and an
output netlist. Extraction takes about 4 s a point.

Every third generation and after the last one, the non-dominated feasible points of the whole record
are verified at all nine corners: RSNM and WWTV at the corner's own supply and at 1.08 V and 1.32 V,
the critical charge by bisection (at least 110 fC at every node), the after-access strikes at 110
fC, hold power at tt_27 and at ff_125, and RSNM at mean minus 3 sigma over 40 mismatch samples at
tt_27, at 1.2 V and at 1.08 V (at least 110 mV each). RSNM and WWTV at the supply ends are held at
165 mV and 275 mV like the 1.2 V rows. A point that fails is marked, the corner and supply where it
failed join the screening set of that bench (written `sf_125@1.08` in the sizing file), and the
current population is judged again there. A failed hold run at ff_125 only marks the point.

The choice is the verified point with the least drawn area among those that hold every guard, ties
going to the lower hold power at ff_125. When no verified point holds every guard, the search says
so and takes the point with the largest least margin to the locked bounds over the continuous
electrical figures (RSNM, RSNM at mean minus 3 sigma and WWTV, each at 1.2 V and at the supply ends,
and hold power), each normalised to its bound, ties going to the least area. Spacing and the
critical charge are filters there, never margins, because every drawing sits at 1.62 um or more and
a zero margin would tie every point. A point that misses a locked bound is never chosen, and with no
such point the schematic is left unchanged. The choice is written with the final front, the seed,
the budget and the run name to `sizing/rhsp16t.toml`.

Every run is appended to `build/search/rhsp16t/record.jsonl` as it finishes, keyed by the point,
bench, corner, supply, sample seed and netlist. The netlist is kept as its kind and the first 16 hex
digits of the SHA-256 of the file simulated, so an entry measured on one netlist is never taken for
another, and a run whose netlist no longer matches its key fails. The search looks each entry up
there first, so a stopped search continued with `--resume` replays the same steps and runs only the
missing entries, and a point that differs in one length, or a case that differs only in supply, runs
afresh. The record's header keeps a digest of the benches, measures and layout script, and a record
written with other ones is refused. Each run of the search has a folder under
`build/search/rhsp16t/runs/` with its settings, its log and the points it evaluated.

`bin/hoist verify rhsp16t` judges the front points of a finished search that passed verification
again, when a bench has been added or moved to another netlist since the search ran. A point that
failed stays failed. It runs the critical charge and the after-access strikes at 110 fC on each
point's extracted netlist at the sizing file's verification corners, takes the other figures from
the sizing file, and applies the choice rule again. It appends a `[resume]` block to the sizing file
with its runs and time, and a `[resume.choice]` that `hoist apply` takes when the choice has moved.
The least after-access charge is bisected only for the chosen point, in `study/access_margin.py`,
never in screening, verification or the short form, because a bisection costs about ten decks.

### Sense amplifier sizing search

`bin/hoist search sense_amp` searches the widths of the seven groups on the 5 nm grid from 0.15 um
to 4.0 um with NSGA-II, at the schematic's lengths. It also needs `make netlist` first.

    bin/hoist search sense_amp --seed 1 --population 16 --generations 12 --jobs 7
    bin/hoist apply sense_amp
    make test

The three objectives are the drawn area from `layout/sense_amp.py`, the BL load `cin_ff`, and the 3
sigma offset (the larger of |mean + 3 sigma| and |mean - 3 sigma|), all least. The offset is
screened with 8 fixed seeds of the stepped split. Those 8 seeds share one draw of their spread, so
their 3 sigma offset is scaled by the ratio of the 40-sample bisection figure to the 8-sample
stepped figure, which each run measures once on the starting sizing, and held at 45 mV, 10 % inside
the 50 mV row. The resolve bench runs at all nine corners, and a wrong decision or a failed run adds
a violation of 10. Every third generation and after the last, the non-dominated feasible points are
verified with 40 bisection samples at tt_27 and held at 45 mV. The record, the resume and the stop
rule are those of the bitcell's search.

The choice is the least area whose 40-sample 3 sigma offset is at most 45 mV, ties going to the
lower BL load. `sizing/sense_amp.toml` lists every verified point in that order under `[[ranked]]`.
Confirm the choice with `signoff run signoff/sense_amp.toml` on its extracted layout, whose mismatch
samples differ from the schematic's because extraction renumbers the devices. When it misses there,
apply the next point with `hoist apply sense_amp --rank N` and sign it off. Each confirmation is
listed at the end of the sizing file. CI runs no short form of this search, and its logic is tested
on stand-in benches (`tests/test_sense_search.py`).

## Repository layout

| path | contents |
|---|---|
| `cells/` | xschem schematics, each device with its `group` attribute, and the array's generator |
| `layout/` | klayout.db device primitives, the layout scripts of the cells, the periphery blocks and the array, the spacing check and the LEF writer |
| `lef/` | the committed LEF abstracts |
| `verilog/` | the behavioural models and the array's pattern testbench |
| `benches/` | ngspice testbenches that `signoff` runs on the extracted blocks, and the scripts that write some of them |
| `hoist/` | the Python tool |
| `signoff/` | sign-off configurations, the locked limits and the open items |
| `tests/` | unit tests, with own inputs in `tests/cases/`, excerpts of runs in `tests/fixtures/` and planted faults in `tests/faults/` |
| `sizing/` | the sizings that the searches chose, with their fronts |
| `bin/hoist` | the `hoist` command, run from `.venv` |
| `doc/` | the generated datasheets, their templates in `doc/src/` and plots in `doc/img/`, the generator, and the design review table |
| `study/` | simulation studies outside CI |

## Bitcell

The cell has two storage nodes (Q, QB) with NMOS diffusion only and two internal nodes (S1, S0) with
PMOS diffusion only, so a particle strike can upset only one node of each pair with a given stored
value. Writes go through the NMOS access pair on WWL (active high), reads through the PMOS access
pair on WL (active low). The bit lines are precharged to VDD in hold and read. The committed sizing
comes from the search with lengths (`sizing/rhsp16t.toml`), whose pull-up stack at 0.29 um holds the
read margin at the low supply (`study/length_sweep.md`).

`layout/rhsp16t.py` draws the cell from the widths and lengths in the netlist, so a new sizing needs
only `make`. It draws every channel length on the 5 nm grid from 0.13 um to 0.50 um and refuses any
other length, and mirrored devices of unequal length, with a one-line error. A column takes the
longer of its NMOS and PMOS gates, with the shorter centred in it, so the contacts stay in line
across the rows. The NMOS devices lie in the lower row and the PMOS devices in one NWell in the
upper row. The cell is split into two mirrored halves. The left half holds every diffusion on Q, S1,
nb and nc, and the right half every diffusion on QB, S0, na and nd, so diffusion on Q or nb is kept
at least 1.62 um from diffusion on S0 or nd, and QB or na from S1 or nc. A strike shared by any such
pair upsets the cell at a few femtocoulombs (`study/pair_strikes.md`), and the script refuses to
write a layout that breaks this spacing. BL and BLB run vertically in Metal2 at the cell edges, and
VSS taps the substrate. Q, QB, S0 and S1 are labelled on their Metal2 tracks and na, nb, nc and nd
on their Metal1 runs across the channel, so that benches can probe them after extraction and the
spacing check can trace them.

The spacing check, `layout/spacing.py`, reads the GDS and not the script's own data. It traces the
nets with klayout.db from source and drain Activ (Activ not under GatPoly) through the contacts and
vias up to Metal3, finds each net from its top-cell label, and prints the least edge-to-edge
distance over every pair of Activ polygons as `q_s0_um` and `qb_s1_um`. It fails on a missing or
unreadable GDS, a missing label, a labelled net without Activ, two labels on one net, and an
extracted netlist that lacks one of the measured nets.

### Testbenches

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
| `benches/seu_access.sp` | one cell a case, written from the opposite state or read, then struck with 100 fC 1, 10 or 100 ns after the access | `upsets` of the 24 cases, and `cases`, the count judged |
| `benches/rat.sp` | stored 0 selected among 64 cells on one bit-line pair, bit lines precharged and released, WL falling with a 50 ps edge | `rat_ps`, WL at 50 % to a 50 mV split |
| `benches/wat.sp` | both write directions, WWL rising and WL falling together with 50 ps edges | `wat_ps`, WWL at 50 % to the Q/QB crossing, the slower direction |
| `layout/spacing.py` | the drawn GDS, no simulation | `q_s0_um`, `qb_s1_um` |

A run fails, and gives no figure, when ngspice reports an error or a convergence failure, when a
half cell does not invert or S1 and S0 do not follow Q at the ends of the butterfly sweep, when the
butterfly has only one lobe, or when a write starts in the wrong state, never flips or flips back. A
strike run also fails when a cell does not hold its value before the strike, when a pulse delivers a
charge more than 1 % away from the one asked for, or when a cell flips with no strike. A read fails
when the bit lines split before the word line or the wrong way, never reach 50 mV, or when the read
upsets the cell.

`hoist.seu` strikes each of the six cases in its own cell of one deck, so one ngspice run moves
every open case one step. The first strike is at 100 fC. A case that holds there is struck at the
1000 fC ceiling next, and a case that holds at the ceiling is finished after two runs. Otherwise the
charge is bisected between the largest charge that held and the least that upset, until the two are
within 0.5 fC. The figure printed is the largest charge that held, so `qcrit_fc` is at least 100 fC
exactly when the cell survived the 100 fC strike, and a case that holds at the ceiling prints 1000
fC ("more than 1000 fC" in the datasheet). The bisection takes an upset to be monotonic in charge.

An access leaves the weak S node of the cell away from its hold level for hundreds of nanoseconds
(`study/strike_after_write.md`), so the cell is also struck soon after an access. Each of the 24
cells of `benches/seu_access.sp` is written from the opposite state (WWL high and WL low for 0.5 ns,
bit lines driven) or read (WL low for 0.5 ns, both bit lines at VDD), then struck at one sensitive
node 1 ns, 10 ns or 100 ns after the word lines are back at their hold levels. Every measure goes to
`seu_access.txt`, and `python -m hoist.post seu_access` judges each case. A case is upset when Q-QB
or S1-S0 has the wrong sign 20 ns after its strike, and counts once. A run fails when a write case
does not start in the opposite state, when the weak S node moves less than 0.1 VDD from the level of
an untouched reference cell during the access, when a cell does not hold its value 0.1 ns before its
strike (each pair at least 0.25 VDD on its side), or when a strike delivers a charge more than 1 %
away from the one asked for. The deck forces 10 ps steps through the access and for 2 ns after each
strike, and allows steps of up to 250 ps elsewhere.

### Sign-off rows

The rows and bounds come from `signoff/rhsp16t.limits.toml`, and `write_access` from
`signoff/rhsp16t.toml`. Rows marked stretch do not gate the sign-off.

| row | figure | where | bound | unit | worst figure |
|---|---|---|---|---|---|
| seu_100fc | critical charge at each sensitive node, both stored values | every corner | at least 100 | fC | see `doc/rhsp16t.rst` |
| seu_access | cases upset by 100 fC soon after a write or a read | every corner | 0 upsets | | see `doc/rhsp16t.rst` |
| seu_access_cases | cases judged by the after-access bench | every corner | at least 24 cases | | see `doc/rhsp16t.rst` |
| rsnm | RSNM, rotated-square method | every corner | at least 150 | mV | see `doc/rhsp16t.rst` |
| rsnm_mc | RSNM at mean minus 3 sigma, 40 mismatch samples | tt_27 | at least 100 | mV | see `doc/rhsp16t.rst` |
| rsnm_supply | RSNM | every corner at 1.08 V and 1.32 V | at least 150 | mV | see `doc/rhsp16t.rst` |
| rsnm_mc_supply | RSNM at mean minus 3 sigma, 40 mismatch samples | tt_27 at 1.08 V | at least 100 | mV | see `doc/rhsp16t.rst` |
| wwtv | WWTV, both write directions | every corner | at least 250 | mV | see `doc/rhsp16t.rst` |
| wwtv_supply | WWTV, both write directions | every corner at 1.08 V and 1.32 V | at least 250 | mV | see `doc/rhsp16t.rst` |
| hold_power | hold power per cell, bit lines precharged | tt_27 | at most 1.0 | nW | see `doc/rhsp16t.rst` |
| q_s0_spacing | Activ spacing of {Q, nb} to {S0, nd} | drawing | at least 1.62 | um | see `doc/rhsp16t.rst` |
| qb_s1_spacing | Activ spacing of {QB, na} to {S1, nc} | drawing | at least 1.62 | um | see `doc/rhsp16t.rst` |
| area (stretch) | cell area | drawing | at most 25 | um2 | see `doc/rhsp16t.rst` |
| read_access (stretch) | WL at 50 % to a 50 mV split, 64 cells on the bit line | every corner | at most 150 | ps | see `doc/rhsp16t.rst` |
| hold_power_hot (stretch) | hold power per cell | ss_125, ff_125, sf_125, fs_125 | at most 50 | nW | see `doc/rhsp16t.rst` |
| write_access (stretch) | WWL at 50 % to the Q/QB crossing | every corner | no bound | ps | see `doc/rhsp16t.rst` |

Two faults are planted on every sign-off. `s0_near_q` narrows the gap between the halves and lowers
the layout script's own guard, and the spacing row must catch it. `wide_s_pullups` draws P2 and P6
at the read-access width, which the WWTV row does not catch, so its miss is listed in
`signoff/pending`.

## Sense amplifier

The array reads through a latch sense amplifier with a clocked tail, `cells/sense_amp.sch`. SAE low
precharges both outputs and both inner nodes to VDD and equalises OUT with OUTB. SAE high turns on
the tail, so the NMOS input pair on BL and BLB pulls one side of the cross-coupled inverters down
first. Both outputs start high and only one falls. OUT ends high when BL is above BLB, so OUT
carries the cell's stored value (a stored 1 discharges BLB). The widths come from the sizing search
(`sizing/sense_amp.toml`). The latch NMOS pair is drawn at L = 0.5 um, because with the bit lines
near VDD its mismatch reaches the input nearly unattenuated, and the inner precharge and the
equaliser clear what one decision leaves for the next (`study/sense_amp_topology.md`).

`layout/sense_amp.py` draws the amplifier from its netlist, mirror-symmetric about a vertical axis,
with the equaliser on the axis, and refuses a netlist whose mirrored devices differ in size. BL and
BLB run full height in Metal2 at the cell edges, where the bitcell has them, and each output runs
beside its own SAE track so that the rising SAE kicks both alike. The cell fits under the bitcell's
column.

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
inside its range. One stepped cycle left undecided between a low and a high decision is taken as the
offset itself. A resolve run fails when both splits have one sign, when an output is not precharged
as SAE rises, or when no output falls through VDD/2. `correct` is 1 when, at the end of each
evaluation, the output on the higher input is above 0.9 VDD and the other below 0.1 VDD, and
`delay_ps` runs from SAE at VDD/2 to the falling output at VDD/2, the slower of the two decisions.
Both offset benches run at reltol 1e-5, because a decision near the offset hangs on a fraction of a
millivolt.

### Sign-off rows

The rows and bounds come from `signoff/sense_amp.limits.toml`.

| row | figure | where | bound | unit | worst figure |
|---|---|---|---|---|---|
| sa_offset | input-referred offset, mean plus and minus 3 sigma, 40 mismatch samples | tt_27 | within -50 to 50 | mV | see `doc/sense_amp.rst` |
| sa_resolve | a 50 mV split of either sign resolved to the right output | every corner | 1 (correct) | | see `doc/sense_amp.rst` |
| sense_delay (stretch) | SAE at 50 % to the output at 50 %, 50 mV split | every corner | at most 200 | ps | see `doc/sense_amp.rst` |

The planted fault `half_sense_pair` narrows NI1 and NI2 to the grid point just below half their
width, and the offset row must catch it.

## Array

The 8x8 array, `cells/sram8x8.sch`, holds 64 cells, one word a row, with a precharge, a write driver
and a sense amplifier in each column and a WL driver and a WWL driver in each row. The row selects,
precharge, write enable, data and sense enable are ports that the testbench drives. SAE follows RSEL
by a fixed sense-enable delay of 170 ps (`study/array_timing.md`).

`layout/sram8x8.py` draws the array flat. It tiles the signed-off cell from the cell's own drawing,
with odd rows mirrored so that neighbouring rows share their rails, places the row drivers
(`layout/row_driver.py`) to the left, and the column periphery (`layout/column.py`, precharge over
write driver) and the sense amplifiers below. Each word line runs in Metal3 and drops onto every
cell's pin, and the Metal1 rails reach two Metal2 supply straps on the right. Every port is labelled
on its metal, and so are the bit lines, the word lines and Q, QB, S0 and S1 of every cell, under the
name that the schematic's net takes once flattened (`xr3c5_q`). The pattern strikes those nets, and
under a planted layout fault, whose extraction fails LVS, the labels alone name them. A new cell
sizing re-tiles with no edit, and a unit test draws the array at the committed sizing and at the
paper's ratios.

`signoff run signoff/sram8x8.toml` runs the kit's DRC deck, LVS, extraction with capacitance only
(`parasitics = "c"`) and the pattern at five corners on the extracted array, then the pattern again
with the fault planted. The pattern (`benches/pattern.sp`) writes a checkerboard and its inverse,
reads every word before and 20 ns after 100 fC strikes on every cell, and counts a bit wrong when
the latch reads it wrongly or its bit-line split at sense enable is below 50 mV. The Verilog model
`verilog/sram8x8.v` runs the same writes and reads in `make model`, without the strikes.

### Sign-off rows

The rows and bounds come from `signoff/sram8x8.limits.toml`.

| row | figure | where | bound | unit | worst figure |
|---|---|---|---|---|---|
| pattern | wrong bits read back in the write, strike and read pattern | tt_27, ss_m55, ff_125, sf_125, fs_m55 | 0 wrong bits | | see `doc/sram8x8.rst` |
| pattern_reads | bits read back and compared in the pattern | tt_27, ss_m55, ff_125, sf_125, fs_m55 | at least 256 bits | | see `doc/sram8x8.rst` |
| array_area (stretch) | array with column periphery and word-line drivers | drawing | at most 2500 | um2 | see `doc/sram8x8.rst` |

The planted fault `swapped_column` places column 3's sense amplifier mirrored about its own axis, so
BL reaches its BLB input and BLB its BL input, and the pattern row must catch it.

## Studies

The studies in `study/` run outside CI, and each file names the runs that made its figures.

| file | subject |
|---|---|
| `study/sizing_record.md` | the search runs of record, the sign-off at three sizings, the drawn sizes and the EQM |
| `study/search_benchmark.md` | NSGA-II against random draws at the same budget |
| `study/length_sweep.md` | the channel length of each bitcell group |
| `study/crossings.md` | every bitcell bench at both supply ends and at the passive crossings |
| `study/pair_strikes.md` | strikes shared by two nodes, and the pair critical charge |
| `study/strike_after_write.md` | strikes soon after an access, the least upsetting charge and the step limit |
| `study/sense_amp_topology.md` | the sense amplifier's topology and offset |
| `study/array_timing.md` | the sense-enable delay, the array's extraction and the pattern's solver |
| `study/second_methods.md` | every measure against its second method |
| `study/ci_times.md` | CI run times and the changes measured against them |

## Continuous integration

`.ci/run` checks the tools, installs the Debian package `iverilog` and the Python packages, builds
every netlist, layout and LEF abstract, runs the search's short form, then `make test`, and last
`make check-datasheets` on the runs that `make test` has just made. `make test` runs the unit tests
on two workers (pytest-xdist), `signoff run` on every configuration and prints `signoff/pending`. CI
fails when a step changes a tracked file. CI must finish within 60 minutes, and the plan keeps 10
minutes of margin under that. The step times below were measured on a clean clone of commit 357bb95
with an empty HOME, the run pinned to 2 cores with `taskset -c 0,1` (run of 2026-12-24, nothing else
running on the machine):

| step | time on 2 cores |
|---|---|
| tools | 0 s |
| packages (`iverilog`, already installed) | 4 s |
| install | 55 s |
| build (netlists, layouts, LEF abstracts) | 4 s |
| search short form, strike benches on extracted netlists | 578 s |
| model check and unit tests on two workers, with one pattern run on the extracted array at tt_27 | 335 s |
| rhsp16t sign-off (DRC, LVS, RC, 9 corners at 1.2 V, the supply rows at 1.08 V and 1.32 V, WAT, the after-access strikes, two 40-sample runs, LEF, 2 faults) | 862 s |
| sense_amp sign-off (9 corners, 40 samples with bisection, LEF, 1 fault) | 172 s |
| sram8x8 sign-off (DRC, LVS, C extraction, LEF, 5 pattern corners on the extracted array in 628 s, then the fault on the layout and on the model in 894 s) | 1524 s |
| datasheets (`make check-datasheets`) | 1 s |
| total | 3535 s (58.9 min) |

This total is above the plan's 50 minutes, although under the 60 minute limit. The machine ran
slower than on the earlier runs of the same code, by about a fifth: the unchanged short form took
578 s here against 468 s at commit 812d228. A clean clone of commit 812d228 took 3400 s on this
machine, where the CI of record took 2437 s on commit 85408a3, whose code is the same. A block that
adds CI time must first win time back (`study/ci_times.md`).
