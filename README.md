# hoist-margin

hoist-margin is a radiation-hardened data memory on IHP SG13G2 for a low-orbit payload controller.
It is built from three blocks, each drawn in xschem, laid out by a klayout.db script from the
project's own device primitives and signed off on its extracted netlist. Every device is a
thin-oxide sg13_lv_nmos or sg13_lv_pmos at 1.2 V. The Python tool `hoist` writes the testbench
decks, takes the figures from what ngspice wrote and runs the sizing searches of the bitcell and the
sense amplifier, so that the search and the sign-off judge the same figure.

| block | schematic | design | datasheet |
|---|---|---|---|
| rhsp16t | `cells/rhsp16t.sch` | the RHSP16T polar bitcell from "Soft Error-Tolerant and Highly Stable Low-Power SRAM for Satellite Applications" (Applied Sciences, 2025, section 2) | `doc/rhsp16t.rst` |
| sense_amp | `cells/sense_amp.sch` | latch sense amplifier with a clocked tail, through which the array reads | `doc/sense_amp.rst` |
| sram8x8 | `cells/sram8x8.sch` | 8x8 array of the cell, one word a row, with its precharge, write drivers, sense amplifiers and word-line drivers | `doc/sram8x8.rst` |

The design of each block, its testbenches, sign-off rows and planted faults, the `hoist` commands
and modules with both sizing searches, the repository layout and the studies are described in the
user guide, `doc/guide.rst`.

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
`benches/make_pattern.py`), and so are the read, after-access and strike-during-read decks of the
cell (`benches/make_rat.py`, `benches/make_seu_access.py`, `benches/make_seu_read.py`). Edit the script and run it again, rather than
the file it writes.

`signoff` compares the committed abstract `lef/NAME.lef` with the one just built, so copy
`build/lef/NAME.lef` to `lef/` whenever a layout changes. The datasheets are generated and must not
be edited by hand. Edit the template `doc/src/NAME.rst` instead, and run `make datasheet` after a
whole `signoff run` of every block. The generator refuses a partial run. A change to a block is
committed with the datasheet of its own sign-off, because `make check-datasheets` compares the
committed sheet with a fresh run.

## Continuous integration

`.ci/run` checks the tools, installs the Debian package `iverilog` and the Python packages, builds
every netlist, layout and LEF abstract, runs the search's short form, then `make test`, and last
`make check-datasheets` on the runs that `make test` has just made. `make test` runs the unit tests
on two workers (pytest-xdist), `signoff run` on every configuration and prints `signoff/pending`. CI
fails when a step changes a tracked file. CI must finish within 60 minutes, and the plan keeps 10
minutes of margin under that.

The machine's speed varies by up to 1.7 times between runs, so the budget is held as a ratio
against commit e7e41ff, run on the same machine in the same session. The step times below come from
a clean clone of commit c637517 with an empty HOME, pinned to 2 cores with `taskset -c 0,1`, run on
2026-12-25 beside the same run of e7e41ff on cores 2 and 3, with nothing else running on the
machine. It took 0.535 of the time of e7e41ff (997 s against 1863 s), within the 0.55 that leaves
room for the tiled array. The study `study/ci_times.md` gives both tables and the changes behind
them.

| step | time on 2 cores |
|---|---|
| tools | 0 s |
| packages (`iverilog`, already installed) | 1 s |
| install | 21 s |
| build (netlists, layouts, LEF abstracts) | 1 s |
| search short form, one generation of four, strike benches on extracted netlists | 78 s |
| model check and unit tests on two workers, with one short column read on the extracted array at tt_27 | 126 s |
| rhsp16t sign-off (DRC, LVS, RC, 9 corners at 1.2 V, the supply rows at 1.08 V and 1.32 V, WAT, the after-access strikes, the strikes during a read, two 40-sample runs, LEF, 2 faults) | 294 s |
| sense_amp sign-off (9 corners, 40 samples with bisection, LEF, 1 fault) | 86 s |
| sram8x8 sign-off (DRC, LVS, C extraction, LEF, 5 pattern and 5 short column read corners on the extracted array, then the fault on the layout and on the model) | 388 s |
| datasheets (`make check-datasheets`) | 1 s |
| total | 997 s (16.6 min) |

A block that adds CI time is costed against this table as a share of the e7e41ff run.
