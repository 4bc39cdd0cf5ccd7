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
