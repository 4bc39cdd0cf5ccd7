hoist-margin user guide
=======================

Bitcell
-------

The cell has two storage nodes (Q, QB) with NMOS diffusion only and two internal nodes (S1, S0) with
PMOS diffusion only, so a particle strike can upset only one node of each pair with a given stored
value. Writes go through the NMOS access pair on WWL (active high), reads through the PMOS access
pair on WL (active low). The bit lines are precharged to VDD in hold and read. The committed sizing
comes from the search with lengths (``sizing/rhsp16t.toml``), whose pull-up stack at 0.29 um holds
the read margin at the low supply (``study/length_sweep.md``).

``layout/rhsp16t.py`` draws the cell from the widths and lengths in the netlist, so a new sizing
needs only ``make``. It draws every channel length on the 5 nm grid from 0.13 um to 0.50 um and
refuses any other length, and mirrored devices of unequal length, with a one-line error. A column
takes the longer of its NMOS and PMOS gates, with the shorter centred in it, so the contacts stay in
line across the rows. The NMOS devices lie in the lower row and the PMOS devices in one NWell in the
upper row. The cell is split into two mirrored halves. The left half holds every diffusion on Q, S1,
nb and nc, and the right half every diffusion on QB, S0, na and nd, so diffusion on Q or nb is kept
at least 1.62 um from diffusion on S0 or nd, and QB or na from S1 or nc. A strike shared by any such
pair upsets the cell at a few femtocoulombs (``study/pair_strikes.md``), and the script refuses to
write a layout that breaks this spacing. BL and BLB run vertically in Metal2 at the cell edges, and
VSS taps the substrate. Q, QB, S0 and S1 are labelled on their Metal2 tracks and na, nb, nc and nd
on their Metal1 runs across the channel, so that benches can probe them after extraction and the
spacing check can trace them.

The spacing check, ``layout/spacing.py``, reads the GDS and not the script's own data. It traces the
nets with klayout.db from source and drain Activ (Activ not under GatPoly) through the contacts and
vias up to Metal3, finds each net from its top-cell label, and prints the least edge-to-edge
distance over every pair of Activ polygons as ``q_s0_um`` and ``qb_s1_um``. It fails on a missing or
unreadable GDS, a missing label, a labelled net without Activ, two labels on one net, and an
extracted netlist that lacks one of the measured nets.

Testbenches
~~~~~~~~~~~

Every testbench instantiates the cell by name and is run by ``signoff`` on the extracted netlist at
the corners of ``signoff/rhsp16t.limits.toml``. RSNM and WWTV write their waveforms with ``wrdata``,
and a post script (``python -m hoist.post``) takes the figure from them with the same measure that
the sizing search uses.

.. list-table::
   :header-rows: 1

   * - bench
     - bias
     - figure
   * - ``benches/hold.sp``
     - hold, bit lines at VDD, state from a seeded operating point
     - ``hold_power_nw``, the larger of the two stored values
   * - ``benches/rsnm.sp``
     - read (WL low, BL and BLB at VDD), Q forced in one cell and QB in another, DC sweep in 1.2 mV
       steps
     - ``rsnm_mv``, the smaller lobe by the rotated-square method
   * - ``benches/wwtv.sp``
     - WWL rising and WL falling over 20 ns, bit lines at the new data, state from a seeded
       operating point
     - ``wwtv_mv``, VDD minus WWL at the later of the Q/QB and S1/S0 crossings, lower of both
       directions
   * - ``benches/seu.sp``, run by ``python -m hoist.seu``
     - hold, one cell a case, double-exponential strike (50 ps rise, 200 ps fall, I0 x 150 ps of
       charge) at 1 ns
     - ``qcrit_fc`` for Q and S0 with 1 stored and QB and S1 with 0 stored, ``qcrit_pair_fc`` for Q
       with S0 and QB with S1
   * - ``benches/seu_access.sp``
     - one cell a case, written from the opposite state or read, then struck with 100 fC 1, 10 or
       100 ns after the access
     - ``upsets`` of the 24 cases, and ``cases``, the count judged
   * - ``benches/seu_read.sp``
     - one cell a case, read with both bit lines at VDD and struck with 100 fC as WL falls or
       halfway through WL low
     - ``upsets`` of the 8 cases, and ``cases``, the count judged
   * - ``benches/rat.sp``
     - stored 0 selected among 64 cells on one bit-line pair, bit lines precharged and released, WL
       falling with a 50 ps edge
     - ``rat_ps``, WL at 50 % to a 50 mV split
   * - ``benches/wat.sp``
     - both write directions, WWL rising and WL falling together with 50 ps edges
     - ``wat_ps``, WWL at 50 % to the Q/QB crossing, the slower direction
   * - ``layout/spacing.py``
     - the drawn GDS, no simulation
     - ``q_s0_um``, ``qb_s1_um``

A run fails, and gives no figure, when ngspice reports an error or a convergence failure, when a
half cell does not invert or S1 and S0 do not follow Q at the ends of the butterfly sweep, when the
butterfly has only one lobe, or when a write starts in the wrong state, never flips or flips back. A
strike run also fails when a cell does not hold its value before the strike, when a pulse delivers a
charge more than 1 % away from the one asked for, or when a cell flips with no strike. A read fails
when the bit lines split before the word line or the wrong way, never reach 50 mV, or when the read
upsets the cell.

``hoist.seu`` strikes each of the six cases in its own cell of one deck, so one ngspice run moves
every open case one step. The first strike is at 100 fC. A case that holds there is struck at the
1000 fC ceiling next, and a case that holds at the ceiling is finished after two runs. Otherwise the
charge is bisected between the largest charge that held and the least that upset, until the two are
within 0.5 fC. The figure printed is the largest charge that held, so ``qcrit_fc`` is at least 100
fC exactly when the cell survived the 100 fC strike, and a case that holds at the ceiling prints
1000 fC ("more than 1000 fC" in the datasheet). The bisection takes an upset to be monotonic in
charge.

An access leaves the weak S node of the cell away from its hold level for hundreds of nanoseconds
(``study/strike_after_write.md``), so the cell is also struck soon after an access. Each of the 24
cells of ``benches/seu_access.sp`` is written from the opposite state (WWL high and WL low for 0.5
ns, bit lines driven) or read (WL low for 0.5 ns, both bit lines at VDD), then struck at one
sensitive node 1 ns, 10 ns or 100 ns after the word lines are back at their hold levels. Every
measure goes to ``seu_access.txt``, and ``python -m hoist.post seu_access`` judges each case. A case
is upset when Q-QB or S1-S0 has the wrong sign 20 ns after its strike, and counts once. A run fails
when a write case does not start in the opposite state, when the weak S node moves less than 0.1 VDD
from the level of an untouched reference cell during the access, when a cell does not hold its value
0.1 ns before its strike (each pair at least 0.25 VDD on its side), or when a strike delivers a
charge more than 1 % away from the one asked for. The deck places breakpoints 20 ps apart through
the access and for 2 ns after each strike, which keeps the steps there at 10 ps or less, and allows
steps of up to 250 ps elsewhere. The strike bench places them 25 ps apart from 0.9 ns to 3 ns. Both decks and
the read-access deck solve with KLU, which the shared bit lines of the read-access deck need most.

The cell is also struck while it is read. Each of the 8 cells of ``benches/seu_read.sp`` is read
with WL low from 1.02 ns to 1.50 ns and both bit lines held at VDD, and is struck at one sensitive
node as WL falls through VDD/2 or halfway through WL low. ``python -m hoist.post seu_read`` judges
each case as the after-access bench does. The run fails when a cell does not hold its value in hold
or just before its strike (Q-QB at least 0.25 VDD on its side and S1-S0 of the right sign, because
the read pulls S0 or S1 most of the way up), when a strike delivers a charge more than 1 % away from
the one asked for, or when one of two cells read without a strike draws less than 1 uA from its bit
line. The deck is written by ``benches/make_seu_read.py``. The seu_read row is not met: strikes on Q
and QB upset the cell at every corner, and ``study/seu_read.md`` gives the cause and three attempts
to mend it.

Sign-off rows
~~~~~~~~~~~~~

The rows and bounds come from ``signoff/rhsp16t.limits.toml``, and ``write_access``, ``seu_read`` and
``seu_read_cases`` from ``signoff/rhsp16t.toml``. Rows marked stretch do not gate the sign-off.

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - where
     - bound
     - unit
     - worst figure
   * - seu_100fc
     - critical charge at each sensitive node, both stored values
     - every corner
     - at least 100
     - fC
     - see ``doc/rhsp16t.rst``
   * - seu_access
     - cases upset by 100 fC soon after a write or a read
     - every corner
     - 0 upsets
     -
     - see ``doc/rhsp16t.rst``
   * - seu_access_cases
     - cases judged by the after-access bench
     - every corner
     - at least 24 cases
     -
     - see ``doc/rhsp16t.rst``
   * - seu_read
     - cases upset by 100 fC while WL is low, from ``signoff/rhsp16t.toml``
     - every corner
     - 0 upsets, not met
     -
     - see ``doc/rhsp16t.rst``
   * - seu_read_cases
     - cases judged by the strike-during-read bench, from ``signoff/rhsp16t.toml``
     - every corner
     - at least 8 cases
     -
     - see ``doc/rhsp16t.rst``
   * - rsnm
     - RSNM, rotated-square method
     - every corner
     - at least 150
     - mV
     - see ``doc/rhsp16t.rst``
   * - rsnm_mc
     - RSNM at mean minus 3 sigma, 40 mismatch samples
     - tt_27
     - at least 100
     - mV
     - see ``doc/rhsp16t.rst``
   * - rsnm_supply
     - RSNM
     - every corner at 1.08 V and 1.32 V
     - at least 150
     - mV
     - see ``doc/rhsp16t.rst``
   * - rsnm_mc_supply
     - RSNM at mean minus 3 sigma, 40 mismatch samples
     - tt_27 at 1.08 V
     - at least 100
     - mV
     - see ``doc/rhsp16t.rst``
   * - wwtv
     - WWTV, both write directions
     - every corner
     - at least 250
     - mV
     - see ``doc/rhsp16t.rst``
   * - wwtv_supply
     - WWTV, both write directions
     - every corner at 1.08 V and 1.32 V
     - at least 250
     - mV
     - see ``doc/rhsp16t.rst``
   * - hold_power
     - hold power per cell, bit lines precharged
     - tt_27
     - at most 1.0
     - nW
     - see ``doc/rhsp16t.rst``
   * - q_s0_spacing
     - Activ spacing of {Q, nb} to {S0, nd}
     - drawing
     - at least 1.62
     - um
     - see ``doc/rhsp16t.rst``
   * - qb_s1_spacing
     - Activ spacing of {QB, na} to {S1, nc}
     - drawing
     - at least 1.62
     - um
     - see ``doc/rhsp16t.rst``
   * - area (stretch)
     - cell area
     - drawing
     - at most 25
     - um2
     - see ``doc/rhsp16t.rst``
   * - read_access (stretch)
     - WL at 50 % to a 50 mV split, 64 cells on the bit line
     - every corner
     - at most 150
     - ps
     - see ``doc/rhsp16t.rst``
   * - hold_power_hot (stretch)
     - hold power per cell
     - ss_125, ff_125, sf_125, fs_125
     - at most 50
     - nW
     - see ``doc/rhsp16t.rst``
   * - write_access (stretch)
     - WWL at 50 % to the Q/QB crossing
     - every corner
     - no bound
     - ps
     - see ``doc/rhsp16t.rst``

Two faults are planted on every sign-off. ``s0_near_q`` narrows the gap between the halves and
lowers the layout script's own guard, and the spacing row must catch it. ``wide_s_pullups`` draws P2
and P6 at the read-access width, which the WWTV row does not catch, so its miss is listed in
``signoff/pending``.

Sense amplifier
---------------

The array reads through a latch sense amplifier with a clocked tail, ``cells/sense_amp.sch``. SAE
low precharges both outputs and both inner nodes to VDD and equalises OUT with OUTB. SAE high turns
on the tail, so the NMOS input pair on BL and BLB pulls one side of the cross-coupled inverters down
first. Both outputs start high and only one falls. OUT ends high when BL is above BLB, so OUT
carries the cell's stored value (a stored 1 discharges BLB). The widths come from the sizing search
(``sizing/sense_amp.toml``). The latch NMOS pair is drawn at L = 0.5 um, because with the bit lines
near VDD its mismatch reaches the input nearly unattenuated, and the inner precharge and the
equaliser clear what one decision leaves for the next (``study/sense_amp_topology.md``).

``layout/sense_amp.py`` draws the amplifier from its netlist, mirror-symmetric about a vertical
axis, with the equaliser on the axis, and refuses a netlist whose mirrored devices differ in size.
BL and BLB run full height in Metal2 at the cell edges, where the bitcell has them, and each output
runs beside its own SAE track so that the rising SAE kicks both alike. The cell fits under the
bitcell's column.

Testbenches
~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - bench
     - what it does
     - figure
   * - ``benches/offset.sp``
     - one mismatch sample, bit lines about 25 mV below VDD, split stepped by bisection with
       ``alterparam`` from -200 mV to 200 mV after both ends are checked
     - ``offset_mv``, the split (BL minus BLB) at which OUT flips, within 0.5 mV
   * - ``benches/resolve.sp``
     - a 50 mV split with BL at VDD, then BLB at VDD, one decision each in one run, 5 fF on each
       output
     - ``correct``, ``delay_ps`` (post script ``hoist.post resolve``)
   * - ``benches/offset_steps.sp``
     - one mismatch sample, the split stepped by 0.5 mV from -100 mV to 100 mV, one decision each 2
       ns
     - ``offset_mv`` (post script ``hoist.post offset_steps``), used by the search
   * - ``benches/input_cap.sp``
     - AC at 100 MHz into BL with SAE low, as while the split develops
     - ``cin_ff``

A decision counts when the outputs lie at least half a supply apart 2.5 ns after SAE rises in the
offset bench, and a tenth of a supply apart at the end of each stepped cycle. An offset run fails,
and prints no figure, when OUT is already high at -200 mV or still low at 200 mV, or when a split
gives no decision. A stepped run fails when the decision changes more than once or does not flip
inside its range. One stepped cycle left undecided between a low and a high decision is taken as the
offset itself. A resolve run fails when both splits have one sign, when an output is not precharged
as SAE rises, or when no output falls through VDD/2. ``correct`` is 1 when, at the end of each
evaluation, the output on the higher input is above 0.9 VDD and the other below 0.1 VDD, and
``delay_ps`` runs from SAE at VDD/2 to the falling output at VDD/2, the slower of the two decisions.
Both offset benches run at reltol 1e-5, because a decision near the offset hangs on a fraction of a
millivolt.

Sign-off rows
~~~~~~~~~~~~~

The rows and bounds come from ``signoff/sense_amp.limits.toml``.

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - where
     - bound
     - unit
     - worst figure
   * - sa_offset
     - input-referred offset, mean plus and minus 3 sigma, 40 mismatch samples
     - tt_27
     - within -50 to 50
     - mV
     - see ``doc/sense_amp.rst``
   * - sa_resolve
     - a 50 mV split of either sign resolved to the right output
     - every corner
     - 1 (correct)
     -
     - see ``doc/sense_amp.rst``
   * - sense_delay (stretch)
     - SAE at 50 % to the output at 50 %, 50 mV split
     - every corner
     - at most 200
     - ps
     - see ``doc/sense_amp.rst``

The planted fault ``half_sense_pair`` narrows NI1 and NI2 to the grid point just below half their
width, and the offset row must catch it.

Array
-----

The 8x8 array, ``cells/sram8x8.sch``, holds 64 cells, one word a row, with a precharge, a write
driver and a sense amplifier in each column and a WL driver and a WWL driver in each row. The row
selects, precharge, write enable, data and sense enable are ports that the testbench drives. SAE
follows RSEL by a fixed sense-enable delay of 270 ps and stays high for 0.85 ns
(``study/array_timing.md``).

``layout/sram8x8.py`` draws the array flat. It tiles the signed-off cell from the cell's own
drawing, with odd rows mirrored so that neighbouring rows share their rails, places the row drivers
(``layout/row_driver.py``) to the left, and the column periphery (``layout/column.py``, precharge
over write driver) and the sense amplifiers below. Each word line runs in Metal3 and drops onto
every cell's pin, and the Metal1 rails reach two Metal2 supply straps on the right. Every port is
labelled on its metal, and so are the bit lines, the word lines and Q, QB, S0 and S1 of every cell,
under the name that the schematic's net takes once flattened (``xr3c5_q``). The pattern strikes
those nets, and under a planted layout fault, whose extraction fails LVS, the labels alone name
them. A new cell sizing re-tiles with no edit, and a unit test draws the array at the committed
sizing and at the paper's ratios.

``signoff run signoff/sram8x8.toml`` runs the kit's DRC deck, LVS, extraction with capacitance only
(``parasitics = "c"``) and the pattern at five corners on the extracted array, then the pattern
again with the fault planted. The pattern (``benches/pattern.sp``) writes a checkerboard and its
inverse, reads every word before and 20 ns after 100 fC strikes on every cell, and counts a bit
wrong when the latch reads it wrongly or its bit-line split at sense enable is below 50 mV. The
Verilog model ``verilog/sram8x8.v`` runs the same writes and reads in ``make model``, without the
strikes.

Sign-off rows
~~~~~~~~~~~~~

The rows and bounds come from ``signoff/sram8x8.limits.toml``.

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - where
     - bound
     - unit
     - worst figure
   * - pattern
     - wrong bits read back in the write, strike and read pattern
     - tt_27, ss_m55, ff_125, sf_125, fs_m55
     - 0 wrong bits
     -
     - see ``doc/sram8x8.rst``
   * - pattern_reads
     - bits read back and compared in the pattern
     - tt_27, ss_m55, ff_125, sf_125, fs_m55
     - at least 256 bits
     -
     - see ``doc/sram8x8.rst``
   * - column_read
     - wrong bits when the row farthest from the sense amplifiers is written with a word, read,
       written with its inverse and read
     - tt_27, ss_m55, ff_125, sf_125, fs_m55
     - 0 wrong bits
     -
     - see ``doc/sram8x8.rst``
   * - column_read_reads
     - bits read back and compared in the short column read
     - tt_27, ss_m55, ff_125, sf_125, fs_m55
     - at least 16 bits
     -
     - see ``doc/sram8x8.rst``
   * - array_area (stretch)
     - array with column periphery and word-line drivers
     - drawing
     - at most 2500
     - um2
     - see ``doc/sram8x8.rst``

The short column read (``benches/column_read.sp``) is written by the pattern's generator and read
by the pattern's measure, with the same output map. It writes a checkerboard word into row 7, the
row farthest from the sense amplifiers, reads it, writes the inverse word and reads that, so every
column reads both values in 5 ns of simulated time.

The planted fault ``swapped_column`` places column 3's sense amplifier mirrored about its own axis,
so BL reaches its BLB input and BLB its BL input, and the column_read row must catch it. The
pattern row still runs at its five corners on every landing.

hoist
-----

``bin/hoist`` runs the tool from ``.venv``. Its commands are:

.. list-table::
   :header-rows: 1

   * - command
     - use
   * - ``bin/hoist search CELL``
     - sizing search of rhsp16t or sense_amp, written to ``sizing/CELL.toml``
   * - ``bin/hoist verify rhsp16t``
     - judges the verified front of a finished search again, after a bench has been added or moved
   * - ``bin/hoist apply CELL``
     - writes the choice of ``sizing/CELL.toml`` into ``cells/CELL.sch`` (``--rank N`` for the Nth
       ranked sense amplifier point)

``signoff`` calls the post scripts (``python -m hoist.post BENCH``) and the strike search (``python
-m hoist.seu``) itself. ``python -m hoist.eqm`` prints the electric quality metric from the paper's
section 3.5 at one corner, and it is never gated.

.. list-table::
   :header-rows: 1

   * - module
     - use
   * - ``hoist/schematic.py``
     - reads ``cells/NAME.sch``: every device with its symbol, W, L, fingers and ``group``
   * - ``hoist/ngspice.py``
     - writes a deck from a bench at one corner or mismatch sample of the locked limits, and runs
       ngspice in batch
   * - ``hoist/measures.py``
     - RSNM (rotated square and direct search) and write-trip measures
   * - ``hoist/sense.py``
     - the sense amplifier's resolve measure and the offset from a stepped split
   * - ``hoist/pattern.py``
     - the array pattern's figures: wrong bits, bits read, least split and split delay
   * - ``hoist/post.py``
     - figures from a bench's data, for ``signoff`` post scripts and for hoist
   * - ``hoist/benches.py``
     - one bench run with all of its figures
   * - ``hoist/seu.py``
     - the strike search: critical charge of every sensitive node and pair, also run by ``signoff``
       as the seu bench
   * - ``hoist/seu_access.py``
     - the after-access measure of each case, and the bisection of the least charge that upsets a
       case
   * - ``hoist/seu_read.py``
     - the strike-during-read measure of each case
   * - ``hoist/eqm.py``
     - the electric quality metric from one run of every bench at one corner
   * - ``hoist/netlist.py``
     - reads and resizes the cell's subcircuit, and reads the netlists for the layout scripts
   * - ``hoist/record.py``
     - the search record, keyed by every searched value, bench, corner, supply, seed and netlist,
       and the pool of runs
   * - ``hoist/judge.py``
     - screening, verification and the choice of a bitcell point against the guards and the locked
       bounds
   * - ``hoist/loop.py``
     - the NSGA-II loop that both searches share
   * - ``hoist/space.py``
     - the design space that both searches share: drawn first populations and the resized netlist of
       a point
   * - ``hoist/sizing.py``
     - reading and writing sizing files
   * - ``hoist/search.py``
     - the bitcell's sizing search, its netlists (schematic and extracted) and its resume of a
       finished search
   * - ``hoist/sense_search.py``
     - the sense amplifier's sizing search, on the same record and runner
   * - ``hoist/cli.py``
     - the ``hoist search``, ``hoist verify`` and ``hoist apply`` commands
   * - ``hoist/model_check.py``
     - the check of the array model's reads in ``make model``
   * - ``hoist/datasheet_check.py``
     - ``make check-datasheets``, a second reading of the sign-off reports

Each ngspice run has its own folder, with the kit's ``.spiceinit`` and one ngspice thread, so
several runs can share the cores (``ngspice.run_many``). Runs are limited by counts only. The
benches set the iteration limits (``itl1``, ``itl2``, ``itl4``), and no run is stopped by a clock.
Mismatch samples use the kit's ``mos_tt_mismatch`` section with a fixed ``.option seed``, as
``signoff`` does.

Bitcell sizing search
~~~~~~~~~~~~~~~~~~~~~

``bin/hoist search rhsp16t`` searches the width and the channel length of the seven groups of
``cells/rhsp16t.sch`` with pymoo's NSGA-II (pymoo 0.6.2 from PyPI), fourteen variables on the 5 nm
grid, with widths from 0.15 um to 2.0 um and lengths from 0.13 um to 0.50 um. You need ``make
netlist`` first, because hoist resizes the netlist that xschem wrote. The full search, as run for
the committed sizing, and its application::

    bin/hoist search rhsp16t --seed 1 --population 16 --generations 12 --jobs 6
    bin/hoist apply rhsp16t
    make test

The short form runs 4 candidates for 1 generation, screens at tt_27 and verifies at tt_27 and
sf_125 (each also at 1.08 V and 1.32 V) with 8 samples. It works in ``build/search-short/`` and
writes its choice into a copy of the schematic there, never into ``cells/``. Its one generation is
the four seeded members, so it takes every step of the search once, from screening to the write
into the copy, and the seed changes nothing in it. The loop over later generations is held by the
unit tests in ``tests/test_search.py``. CI runs it as::

    bin/hoist search rhsp16t --short --seed 7

The objectives are the worst-corner RSNM and WWTV (both as large as possible), hold power at tt_27
and the cell area, all four taken from runs of the sign-off benches and from the drawing that
``layout/rhsp16t.py`` makes of each point. The drawing also gives both spacing figures. The first
generation is seeded from the best point of the length sweep (``study/length_sweep.json``) and from
the verified front of the first search (``sizing/rhsp16t-first-search.toml``), each front point
given one length step (``study/length_sweep.md``). ``--paper-start`` starts from the paper's ratios
instead. A first generation with fewer than four feasible members stops the search, so the short
form needs all four feasible.

The search holds each electrical row 10 % beyond its locked bound, as its own target:

.. list-table::
   :header-rows: 1

   * - row
     - held at
     - screening corners
   * - rsnm, rsnm_supply
     - at least 165 mV
     - sf_125, ss_m55, sf_125 at 1.08 V
   * - wwtv
     - at least 275 mV
     - all nine
   * - hold_power
     - at most 0.9 nW
     - tt_27
   * - seu_100fc
     - no flip at 100 fC at any single node
     - tt_27, ss_m55, ff_125
   * - seu_access
     - no upset of the 24 after-access cases at 110 fC
     - fs_m55, ss_m55
   * - q_s0_spacing, qb_s1_spacing
     - at least 1.62 um, no guard
     - the drawing

Each miss is normalised to its guarded bound. A failed run, a wrong start, a write that never flips,
a flip at 100 fC, an after-access upset at 110 fC or a drawing that the layout script refuses adds a
violation of 10, and the point takes the worst objectives seen so far, so it never reaches the
front.

The strike benches run on each point's drawing extracted with capacitance only, because the wiring
on S0 and S1 decides the after-access strike and the schematic has none. The other benches run on
the resized schematic netlist, where they agree with the extracted cell within a few millivolts.
Each point is drawn and extracted in its own folder under ``build/search/rhsp16t/netlists/points/``
by ``signoff extract signoff/rhsp16t.toml rhsp16t -D gds=... -D netlist=... -D parasitics=c --out
... --to ...``, because two extractions into signoff's default folders would share a log folder and
an output netlist. Extraction takes about 4 s a point.

Every third generation and after the last one, the non-dominated feasible points of the whole record
are verified at all nine corners: RSNM and WWTV at the corner's own supply and at 1.08 V and 1.32 V,
the critical charge by bisection (at least 110 fC at every node), the after-access strikes at 110
fC, hold power at tt_27 and at ff_125, and RSNM at mean minus 3 sigma over 40 mismatch samples at
tt_27, at 1.2 V and at 1.08 V (at least 110 mV each). RSNM and WWTV at the supply ends are held at
165 mV and 275 mV like the 1.2 V rows. A point that fails is marked, the corner and supply where it
failed join the screening set of that bench (written ``sf_125@1.08`` in the sizing file), and the
current population is judged again there. A failed hold run at ff_125 only marks the point.

The choice is the verified point with the least drawn area among those that hold every guard, ties
going to the lower hold power at ff_125. When no verified point holds every guard, the search says
so and takes the point with the largest least margin to the locked bounds over the continuous
electrical figures (RSNM, RSNM at mean minus 3 sigma and WWTV, each at 1.2 V and at the supply ends,
and hold power), each normalised to its bound, ties going to the least area. Spacing and the
critical charge are filters there, never margins, because every drawing sits at 1.62 um or more and
a zero margin would tie every point. A point that misses a locked bound is never chosen, and with no
such point the schematic is left unchanged. The choice is written with the final front, the seed,
the budget and the run name to ``sizing/rhsp16t.toml``.

Every run is appended to ``build/search/rhsp16t/record.jsonl`` as it finishes, keyed by the point,
bench, corner, supply, sample seed and netlist. The netlist is kept as its kind and the first 16 hex
digits of the SHA-256 of the file simulated, so an entry measured on one netlist is never taken for
another, and a run whose netlist no longer matches its key fails. The search looks each entry up
there first, so a stopped search continued with ``--resume`` replays the same steps and runs only
the missing entries, and a point that differs in one length, or a case that differs only in supply,
runs afresh. The record's header keeps a digest of the benches, measures and layout script, and a
record written with other ones is refused. Each run of the search has a folder under
``build/search/rhsp16t/runs/`` with its settings, its log and the points it evaluated.

``bin/hoist verify rhsp16t`` judges the front points of a finished search that passed verification
again, when a bench has been added or moved to another netlist since the search ran. A point that
failed stays failed. It runs the critical charge and the after-access strikes at 110 fC on each
point's extracted netlist at the sizing file's verification corners, takes the other figures from
the sizing file, and applies the choice rule again. It appends a ``[resume]`` block to the sizing
file with its runs and time, and a ``[resume.choice]`` that ``hoist apply`` takes when the choice
has moved. The least after-access charge is bisected only for the chosen point, in
``study/access_margin.py``, never in screening, verification or the short form, because a bisection
costs about ten decks.

Sense amplifier sizing search
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``bin/hoist search sense_amp`` searches the widths of the seven groups on the 5 nm grid from 0.15 um
to 4.0 um with NSGA-II, at the schematic's lengths. It also needs ``make netlist`` first.

::

    bin/hoist search sense_amp --seed 1 --population 16 --generations 12 --jobs 7
    bin/hoist apply sense_amp
    make test

The three objectives are the drawn area from ``layout/sense_amp.py``, the BL load ``cin_ff``, and
the 3 sigma offset (the larger of \|mean + 3 sigma\| and \|mean - 3 sigma\|), all least. The offset
is screened with 8 fixed seeds of the stepped split. Those 8 seeds share one draw of their spread,
so their 3 sigma offset is scaled by the ratio of the 40-sample bisection figure to the 8-sample
stepped figure, which each run measures once on the starting sizing, and held at 45 mV, 10 % inside
the 50 mV row. The resolve bench runs at all nine corners, and a wrong decision or a failed run adds
a violation of 10. Every third generation and after the last, the non-dominated feasible points are
verified with 40 bisection samples at tt_27 and held at 45 mV. The record, the resume and the stop
rule are those of the bitcell's search.

The choice is the least area whose 40-sample 3 sigma offset is at most 45 mV, ties going to the
lower BL load. ``sizing/sense_amp.toml`` lists every verified point in that order under
``[[ranked]]``. Confirm the choice with ``signoff run signoff/sense_amp.toml`` on its extracted
layout, whose mismatch samples differ from the schematic's because extraction renumbers the devices.
When it misses there, apply the next point with ``hoist apply sense_amp --rank N`` and sign it off.
Each confirmation is listed at the end of the sizing file. CI runs no short form of this search, and
its logic is tested on stand-in benches (``tests/test_sense_search.py``).

Repository layout
-----------------

.. list-table::
   :header-rows: 1

   * - path
     - contents
   * - ``cells/``
     - xschem schematics, each device with its ``group`` attribute, and the array's generator
   * - ``layout/``
     - klayout.db device primitives, the layout scripts of the cells, the periphery blocks and the
       array, the spacing check and the LEF writer
   * - ``lef/``
     - the committed LEF abstracts
   * - ``verilog/``
     - the behavioural models and the array's pattern testbench
   * - ``benches/``
     - ngspice testbenches that ``signoff`` runs on the extracted blocks, and the scripts that write
       some of them
   * - ``hoist/``
     - the Python tool
   * - ``signoff/``
     - sign-off configurations, the locked limits and the open items
   * - ``tests/``
     - unit tests, with own inputs in ``tests/cases/``, excerpts of runs in ``tests/fixtures/`` and
       planted faults in ``tests/faults/``
   * - ``sizing/``
     - the sizings that the searches chose, with their fronts
   * - ``bin/hoist``
     - the ``hoist`` command, run from ``.venv``
   * - ``doc/``
     - the generated datasheets, their templates in ``doc/src/`` and plots in ``doc/img/``, the
       generator, the design review table and this guide
   * - ``study/``
     - simulation studies outside CI

Studies
-------

The studies in ``study/`` run outside CI, and each file names the runs that made its figures.

.. list-table::
   :header-rows: 1

   * - file
     - subject
   * - ``study/sizing_record.md``
     - the search runs of record, the sign-off at three sizings, the drawn sizes and the EQM
   * - ``study/search_benchmark.md``
     - NSGA-II against random draws at the same budget
   * - ``study/length_sweep.md``
     - the channel length of each bitcell group
   * - ``study/crossings.md``
     - every bitcell bench at both supply ends and at the passive crossings
   * - ``study/crossings_sense_amp.md``
     - the sense amplifier's offset and resolve benches at both supply ends
   * - ``study/crossings_sram8x8.md``
     - the array's pattern and short column read at both supply ends, and its read timing
   * - ``study/pair_strikes.md``
     - strikes shared by two nodes, and the pair critical charge
   * - ``study/strike_after_write.md``
     - strikes soon after an access, the least upsetting charge and the step limit
   * - ``study/sense_amp_topology.md``
     - the sense amplifier's topology and offset
   * - ``study/array_timing.md``
     - the sense-enable delay, the array's extraction and the pattern's solver
   * - ``study/second_methods.md``
     - every measure against its second method
   * - ``study/back_to_back.md``
     - reads of one row in consecutive cycles, and why the split falls after the first
   * - ``study/wide_s_pullups.md``
     - the three attempts to catch the planted fault wide_s_pullups
   * - ``study/seu_read.md``
     - strikes while the cell is read, the critical charge there and three attempts to mend the cell
   * - ``study/ci_times.md``
     - CI run times, the ratio against e7e41ff and the changes measured against them
