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
| `layout/` | klayout.db device primitives and cell layout scripts |
| `benches/` | ngspice testbenches that `signoff` runs on the extracted cells |
| `hoist/` | the Python tool: ngspice runner at the locked corners |
| `signoff/` | sign-off configurations, the locked limits and the open items |
| `tests/` | unit tests, with own inputs in `tests/cases/` |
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
the cell edges, and Q, QB, S0 and S1 are labelled in the top cell so that benches can probe them
after extraction.

| figure | value |
|---|---|
| cell size | 7.99 um x 5.66 um (45.2 um2) |
| Q to S0, QB to S1 Activ spacing | 3.10 um |
| least {Q, nb} to {S0, nd} and {QB, na} to {S1, nc} spacing | 1.66 um |

## Results

The figures below come from `signoff run signoff/rhsp16t.toml` on the extracted netlist (RC
parasitics), run by `make test` on 2026-12-23 at the paper's ratios.

| row | bound | result |
|---|---|---|
| hold_power at tt_27 | at most 1.0 nW | 0.677 nW, met |
| hold_power_hot (stretch) at 125 C | at most 50 nW | 3.10 nW (ss), 11.7 nW (sf), 17.5 nW (fs), 114.6 nW (ff), missed at ff_125 |
| area (stretch) | at most 25 um2 | 45.2 um2, missed |

The hold figure agrees with the transient average from the same state within 2 %
(`tests/test_hold.py`, on the schematic netlist at tt_27). Every other row of the bitcell, and
every row of the sense amplifier and the array, is listed in `signoff/pending` with the reason it
is still open.
