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

The widths follow the paper's ratios at an access width of 0.45 um and L = 0.13 um:

| group | devices | width (um) |
|---|---|---|
| access_n | N8, N1 | 0.45 |
| access_p | P8, P1 | 0.45 |
| pulldown | N6, N4 | 0.45 |
| pullup_stack | N5, P5, N3, P4 | 0.225 |
| internal_pullup | P6, P2 | 0.155 |
| read_stack | P7, P3 | 0.765 |
| read_partner | N7, N2 | 0.765 |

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
| cell size | 7.99 um x 5.66 um (45.2 um2) |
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

Each run has its own folder, with the kit's `.spiceinit` and one ngspice thread, so several runs
can share the cores (`ngspice.run_many`). Runs are limited by counts only: the benches set the
iteration limits (`itl1`, `itl2`, `itl4`), and no run is stopped by a clock. Mismatch samples use
the kit's `mos_tt_mismatch` section with a fixed `.option seed`, as `signoff` does.

## Results

The figures below come from `signoff run signoff/rhsp16t.toml` on the extracted netlist (RC
parasitics), run on 2026-12-23 at the paper's ratios, unless a line names another run.

| row | bound | result |
|---|---|---|
| seu_100fc, every corner | at least 100 fC | more than 1000 fC at every node and corner, met |
| rsnm, every corner | at least 150 mV | 168.7 mV at sf_125 (worst), met |
| rsnm_mc, 40 samples at tt_27 | mean minus 3 sigma at least 100 mV | 171.4 mV (mean 193.4 mV, sigma 7.3 mV), met |
| wwtv, every corner | at least 250 mV | 492.4 mV at ss_m55 (worst), met |
| hold_power at tt_27 | at most 1.0 nW | 0.677 nW, met |
| q_s0_spacing, qb_s1_spacing | at least 1.62 um | 1.660 um, met |
| read_access (stretch), every corner | at most 150 ps | 98.4 ps at ss_125 (worst), met |
| hold_power_hot (stretch) at 125 C | at most 50 nW | 114.6 nW at ff_125, missed |
| area (stretch) | at most 25 um2 | 45.2 um2, missed |

| corner | RSNM (mV) | WWTV (mV) | hold power (nW) | RAT (ps) | WAT (ps) | pair Qcrit, 1 / 0 stored (fC) |
|---|---|---|---|---|---|---|
| tt_27 | 203.0 | 588.5 | 0.677 | 76.9 | 50.8 | 8.20 / 7.81 |
| ss_m55 | 216.4 | 492.4 | | 93.8 | 55.2 | 6.64 / 6.25 |
| ss_125 | 196.4 | 581.6 | 3.10 | 98.4 | 62.3 | 8.20 / 7.42 |
| ff_m55 | 205.8 | 602.3 | | 59.0 | 42.8 | 8.59 / 8.20 |
| ff_125 | 183.7 | 650.8 | 114.6 | 64.2 | 45.0 | 10.55 / 10.16 |
| sf_m55 | 188.5 | 556.0 | | 66.6 | 51.8 | 7.03 / 6.64 |
| sf_125 | 168.7 | 631.4 | 11.7 | 71.1 | 56.4 | 8.59 / 8.20 |
| fs_m55 | 230.8 | 541.0 | | 81.8 | 45.9 | 9.77 / 9.77 |
| fs_125 | 212.1 | 622.0 | 17.5 | 87.3 | 48.8 | 10.94 / 10.16 |

No row uses WAT, so `signoff run` does not run its bench. The WAT column comes from `signoff sim
signoff/rhsp16t.toml wat` on the same extracted netlist. The pair critical charge is printed by the
seu bench and not gated. It is the charge on each of the two nodes, and it is what the 1.62 um
spacing guards against.

The electric quality metric from the paper's section 3.5, Qcrit x RSNM x WWTV / (hold power x
WAT x RAT x area), is printed by `python -m hoist.eqm`, which runs every bench once at one corner.
At tt_27 on the extracted netlist of the run above it is 999 fC mV2 / (nW ps2 um2), with a Qcrit
of 1000 fC, RSNM 203.0 mV, WWTV 588.5 mV, hold power 0.677 nW, WAT 50.8 ps, RAT 76.9 ps and area
45.2 um2. Because every node holds at the 1000 fC ceiling, the metric is a lower bound. It is
never gated.

The planted fault `s0_near_q` narrows the gap between the halves from 0.35 to 0.30 um, which
brings S0 to 1.61 um from nb, and lowers the layout script's own guard so that the cell is still
drawn. The spacing row catches it at 1.61 um. The planted fault `wide_s_pullups` (P2 and P6 at the
0.45 um read-access width) moves WWTV by 10.7 mV at most (ff_125) and by 2.8 mV at the worst corner
(ss_m55), so the WWTV row does not catch it. That fault stays in the configuration and its miss is
listed in `signoff/pending`.

Each measure is compared with a second method by `make test`, at tt_27 on the schematic netlist
unless the line says otherwise:

| figure | second method | agreement | result |
|---|---|---|---|
| hold_power_nw | transient average from the same state | 2 % | 0.6863 against 0.6863 nW |
| rsnm_mv | largest nested square by direct search on the unrotated curves | 2 mV | 203.27 against 203.25 mV |
| wwtv_mv | DC sweep of the word lines, crossings found by ngspice `meas` | 20 mV | 618.9 against 695.2 mV, missed |
| qcrit_pair_fc | sweep from 0 to 20 fC in 0.5 fC steps in an ngspice control loop | 0.5 fC | 4.30 against 4.0 fC, both stored values |
| q_s0_um, qb_s1_um | hand value from the drawn Activ coordinates of the committed layout | 0.01 um | 1.660 against 1.66 um, and 3.098 against 3.098 um for Q alone to S0 alone |
| rat_ps | C x 50 mV / I_read, with C from an AC run of the 64-cell bit line and I_read from a DC operating point | 20 % | 55.98 against 46.06 ps (C 50.38 fF, I_read 54.69 uA) |
| wat_ps | the same run timed by ngspice `meas` on its own vectors | 0.5 ps | 34.23 against 34.23 ps, both directions |
| eqm | hand calculation of the formula on round figures | exact | 2500 |

The RAT hand figure is 17.7 % lower than the bench, most likely because the access device is only
partly on for the first 25 ps after the 50 % point of the 50 ps WL edge, which the DC current
ignores.

The WWTV comparison is a listed miss (`tests/test_benches.py`, marked xfail). The 20 ns ramp crosses
about 1.3 ns after the DC trip point, because the write takes that long to complete near the trip, so
the ramp figure reads 76 mV lower. With the ramp stretched to 2 us the same bench and measure give
690.2 mV, within 5 mV of the DC sweep, and that case is kept as a passing test. The ramp figure is
the lower, so the 20 ns row is the stricter of the two.

At 1.08 V, RSNM falls to 144.6 mV at sf_125 on the schematic (`study/crossings.md`), below its
bound. That case stays listed under `study:crossings:rhsp16t` until the sizing search holds it.
Every other row of the bitcell, and every row of the sense amplifier and the array, is listed in
`signoff/pending` with the reason it is still open.
