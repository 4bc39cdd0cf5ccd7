8x8 RHSP16T array
=================

The array stores eight words of eight bits in RHSP16T cells, one word a row. Each column has a
precharge, a write driver and the latch sense amplifier of ``cells/sense_amp.sch``, and each row has
a WL driver and a WWL driver. The row selects, the precharge, write enable, data and sense enable
are ports that the testbench drives, because the decoder and the replica timing belong to the next
release's tiled array.

The schematic ``cells/sram8x8.sch`` is written by ``cells/make_sram8x8.py`` from the cells' symbols,
so edit the script and run it again rather than the schematic. Every cell is its own instance,
``xr<row>c<column>``, so that the pattern can strike each cell's Q, QB, S0 and S1 by name (for
example ``xdut.xr3c5.q``). The column nets are ``bl<column>`` and ``blb<column>``, and the row nets
``wl<row>`` and ``wwl<row>``. The array is drawn whole by ``layout/sram8x8.py`` and signed off on
its extracted netlist.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 20 10 50

   * - port
     - active
     - use
   * - RSEL0 to RSEL7
     - high
     - read select of a row, the input of its WL driver; also asserted with WSEL in a write
   * - WSEL0 to WSEL7
     - high
     - write select of a row, the input of its WWL driver
   * - PCB
     - low
     - precharges and equalises every bit-line pair to VDD
   * - WE
     - high
     - write enable, turns on the write drivers
   * - D0 to D7
     - high
     - data written into the selected word
   * - SAE
     - high
     - sense enable of every column's sense amplifier; low precharges its outputs
   * - OUT0 to OUT7, OUTB0 to OUTB7
     - 
     - sense amplifier decisions, OUT high for a stored 1
   * - VDD, VSS
     - 
     - 1.2 V supply and ground

Periphery
---------

Every periphery device is a thin-oxide sg13_lv device at L = 0.13 um, and each instance carries a
``group`` attribute as the cells do.

.. list-table::
   :header-rows: 1
   :widths: 15 35 30 15

   * - cell
     - devices
     - role
     - W (um)
   * - precharge
     - PP1, PP2 (BL, BLB to VDD), PEQ (BL to BLB), all gated by PCB
     - precharge and equaliser
     - 1.0, 1.0, 0.5
   * - write_driver
     - inverters on WE and D, then a tristate inverter from DB to BL and one from D to BLB
     - drives BL to D and BLB to its complement while WE is high, and floats otherwise
     - 0.3 and 0.6 (inverters), 1.0 (stacks)
   * - wl_driver
     - one inverter, NW and PW
     - WL low while RSEL is high
     - 1.0 (n), 2.0 (p)
   * - wwl_driver
     - two inverters
     - WWL high while WSEL is high
     - 0.3 and 0.6, then 1.0 and 2.0

The WL driver is active low because WL gates the PMOS read access, and a single inverter keeps the
select at the same sense as WSEL. The second stages of both drivers carry the gates of eight cells
and the word-line wire.

Layout
------

``layout/sram8x8.py`` draws the array flat from the blocks' own layout scripts and the project's
device primitives. It reads every block's devices from the array netlist, draws each block alone,
and places copies of the drawings without their labels. No kit cell or PCell is placed.

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - block
     - script
     - placement
   * - rhsp16t
     - ``layout/rhsp16t.py``
     - 8 x 8 at the cell's own width and height, odd rows mirrored about a horizontal line
   * - row_driver
     - ``layout/row_driver.py``
     - WL and WWL driver of a row, to the left of the row in the row's orientation
   * - column
     - ``layout/column.py``
     - precharge over the write driver, below each column at the column pitch
   * - sense_amp
     - ``layout/sense_amp.py``
     - below the column periphery

The script takes the pitch, the rails, the word-line pins and the bit-line positions from the
cell's drawing, so a new cell sizing re-tiles with no edit. A unit test draws the array at the
committed sizing (8.330 um x 5.070 um cells) and at the paper's ratios (7.990 um x 5.660 um). Rows
share their rails by abutment, and a strip of ptap and Metal1 joins the two VSS rails at each
shared edge. BL and BLB run through each column in Metal2, and in the 1 um gap above the sense
amplifier BLB steps over to the amplifier's input. Each word line runs in Metal3 from its driver
across the row and drops through Via1 and Via2 onto every cell's pin. PCB and WE run in Metal3
across the column periphery and SAE in a Metal3 bus under the sense amplifiers. The Metal1 rails
of every row and block reach two 1 um Metal2 straps on the right, VSS and VDD, and VSS is the one
net that taps the substrate.

Every port is labelled on its metal in the top cell, and so are ``bl<column>``, ``blb<column>``,
``wl<row>``, ``wwl<row>`` and Q, QB, S0 and S1 of every cell. A cell's nets carry the name that the
schematic's net takes once flattened (``xr3c5_q`` for ``xr3c5.Q``), so the pattern's strikes reach
them both on the netlist that matched the schematic and on a netlist whose labels alone name the
nets, as under a planted layout fault.

The drawing is 76.080 um x 56.975 um. signoff gives 4334.7 um2 as ``sram8x8.area_um2``,
against the stretch bound of 2500 um2, which the 64 cells alone (2702.9 um2) already exceed.
The kit's DRC deck finds no error, and LVS matches the schematic with its pins and device sizes.
The array is extracted with capacitance only (``parasitics = "c"``), because the pattern's ten runs
set the length of CI.

Operation
---------

The array follows the cell's modes. In hold, PCB is low, so every bit line sits at VDD, WL is high
and WWL is low. Every cycle lasts 1 ns. Times below are from the start of the cycle, and every edge
takes 20 ps.

.. list-table::
   :header-rows: 1
   :widths: 15 25 25 25

   * - signal
     - write
     - read
     - hold
   * - PCB
     - high from 0.05 to 0.80 ns
     - high from 0.05 to 0.85 ns
     - low
   * - RSEL of the row
     - high from 0.15 to 0.65 ns
     - high from 0.10 ns to 100 ps after SAE rises
     - low
   * - WSEL of the row
     - high from 0.15 to 0.65 ns
     - low
     - low
   * - WE
     - high from 0.10 to 0.70 ns
     - low
     - low
   * - SAE
     - low
     - high for 0.55 ns, from the sense-enable delay after RSEL
     - low

A write asserts both selects, because the cell writes with WL low and WWL high, and D is set at the
start of the cycle. A stored 1 discharges BLB through the PMOS read path, so OUT ends high.

Sense-enable timing
-------------------

SAE follows RSEL by a fixed delay. That delay is a timing requirement of the array, because the
word line, its driver and the periphery on the bit line all add to the cell's own read access. The
pattern bench measures, on every read, the time from RSEL at VDD/2 to the first 50 mV of split
between BL and BLB, and prints the largest as ``split_delay_ps``. The table gives it for the five
pattern corners on the extracted array and, for comparison, on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 20 25 25

   * - corner
     - extracted (ps)
     - schematic (ps)
   * - tt_27
     - 90.5
     - 49.3
   * - ss_m55
     - 115.3
     - 63.2
   * - ff_125
     - 71.9
     - 41.8
   * - sf_125
     - 90.2
     - 51.3
   * - fs_m55
     - 86.8
     - 49.0

The extracted figures come from ``signoff run signoff/sram8x8.toml`` on the tree of commit
4dded82 (2026-12-24), and the schematic ones from the CI run of 2026-12-23 at commit 90c6f31. The
word-line wire and the bit-line wiring add 27 to 52 ps to every corner.

The sense-enable delay is the largest extracted figure plus 50 ps of margin for skew between SAE
and the select lines across the array, rounded up to 170 ps. With the schematic's 120 ps, the
first runs on the extracted array (2026-12-24, before the delay was changed, not committed) read
30 wrong bits at sf_125, where columns 0 and 7 left their high output at 1.071 V to 1.077 V, just
under 0.9 VDD, at the end of sense enable, and the least split at ss_m55 was 61.1 mV. At 170 ps
the least split at sense enable over all reads is 135.3 mV (ss_m55), and every bit is read with
both outputs past their thresholds.

Pattern test
------------

``benches/pattern.sp`` is written by ``benches/make_pattern.py``. It writes a checkerboard, reads
every word, holds while every cell is struck with 100 fC, reads every word again 20 ns after the last
strike, and repeats this with the inverse pattern. In the checkerboard hold every cell holding 1 is
struck at Q and every cell holding 0 at QB. In the inverse hold the strikes are at S0 and S1. Each
hold strikes one node type at a time, 1 ns apart, and each strike is the double exponential of the
cell's strike bench. The strikes and the start seeds name each cell's nets as ``xdut.xr3c5.q``,
which signoff turns into the labelled net ``xr3c5_q`` of the extracted array.
``python -m hoist.post pattern`` reads the waveforms, finds every write from WSEL and WE, and for
every SAE pulse compares the latch outputs with the word last written to the selected row. A bit is
wrong when the latch reads it wrongly, leaves its outputs between 0.1 and 0.9 VDD, or when its
split at sense enable is below 50 mV. The post script also writes ``pattern_reads.txt`` in the run
folder, with one line for each read.

The split of column 0 on the first read after the first hold, and the time from RSEL to its first
50 mV, are also measured by ngspice ``meas`` on the raw simulation points (``split_check`` and
``split_delay_check``). A unit test extracts the array with ``signoff extract``, runs the bench on
it at tt_27 and holds them to the post script's figures within 2 mV and 2 ps. The post script refuses a run whose bit lines are already split by
50 mV when a row is selected.

The deck solves with KLU and lets the time step grow to 250 ps between breakpoints, which cut the
extracted run at ss_m55 to a quarter with the same figures. The runs of 2026-12-24 with the earlier
120 ps sense delay, each on one core, were:

.. list-table::
   :header-rows: 1
   :widths: 15 25 15 20 20

   * - corner
     - solver, longest step
     - run time (s)
     - least split (mV)
     - split delay (ps)
   * - ss_m55
     - Sparse (the kit's default), 50 ps
     - 862
     - 61.052
     - 113.96
   * - ss_m55
     - KLU, 50 ps
     - 243
     - 61.052
     - 113.96
   * - ss_m55
     - KLU, 250 ps
     - 208
     - 61.052
     - 113.96
   * - ff_125
     - Sparse, 50 ps
     - 300
     - 162.354
     - 71.89
   * - ff_125
     - KLU, 50 ps
     - 235
     - 162.354
     - 71.89

The Sparse runs are ``signoff sim`` runs of the drawn array before the change, and the KLU runs are
copies of their decks with only the option and the step changed (not committed). The kit's
``.spiceinit`` leaves KLU off because it does not yet serve every simulation, so the agreement above
is the reason it is used here.

The sign-off run named above gave these results, each corner on its own core:

.. list-table::
   :header-rows: 1
   :widths: 15 15 15 25 15

   * - corner
     - wrong bits
     - bits read
     - least split at sense enable (mV)
     - run time (s)
   * - tt_27
     - 0
     - 256
     - 188.3
     - 207
   * - ss_m55
     - 0
     - 256
     - 135.3
     - 190
   * - ff_125
     - 0
     - 256
     - 249.7
     - 204
   * - sf_125
     - 0
     - 256
     - 197.3
     - 196
   * - fs_m55
     - 0
     - 256
     - 185.4
     - 200

The planted fault ``swapped_column`` places column 3's sense amplifier mirrored about its own axis,
so BL reaches its BLB input and BLB its BL input. Its extraction fails LVS, so only the labels name
the nets, and the pattern reads the 32 bits of that column wrong.

Strikes soon after an access
----------------------------

On the schematic, every cell that is struck at Q or QB at fs_m55 flips (64 wrong bits in the CI
run of 2026-12-23 at commit 90c6f31), while the strikes at S0 and S1 are held and every other
corner reads all 256 bits correctly. The Q and QB strikes come 1.7 to 9.7 ns after the
last read of the cell's row. The cell's strike row does not show this, because its bench starts the
cell from its settled hold levels. A read or a write leaves S0 of a stored 1 near the PMOS
threshold, because only PMOS devices reach it, and S0 then sinks to its hold level over
microseconds (0.46 V just before the strike in a copy of the fs_m55 pattern deck, 0.24 V at the
hold operating point). While S0 is high, the internal pull-up P6 holds S1 only weakly, so a strike that takes Q
below ground also pulls S1 down, S0 rises through P2, and the cell follows. The same holds for QB
and S1 of a stored 0.

``study/strike_after_write.py`` writes a lone cell from the opposite state and strikes it with
100 fC after a given time, with ideal bit lines and word lines. The table lists the nodes that
flip.

.. list-table::
   :header-rows: 1
   :widths: 14 14 14 14 14 14 14

   * - corner
     - 10 ns
     - 20 ns
     - 50 ns
     - 100 ns
     - 300 ns
     - 1000 ns
   * - tt_27, ss_m55, ff_125, sf_125
     - holds
     - holds
     - holds
     - holds
     - holds
     - holds
   * - fs_m55
     - Q, QB flip
     - Q, QB flip
     - Q, QB flip
     - Q, QB flip
     - holds
     - holds

A stronger precharge, a single strike in place of one on every cell, a longer storage pull-up stack
and a narrower read pull-down stack all leave the window open. Wider internal pull-ups close it:
with P2 and P6 at 0.30 um in place of 0.15 um, the fs_m55 pattern reads 0 wrong bits, at a cost of
5 mV of WWTV and 8 % of hold power on the schematic. ``study/strike_after_write.md`` gives these
runs.

The drawn cell holds these strikes. Its Metal2 tracks put wiring on S0 and S1 that slows the
disturbance, and the cell's after-access row holds it after extraction. The extracted array reads
0 wrong bits of 256 at fs_m55 (see the pattern results above), so the schematic is no longer
signed off and its row has left ``signoff/pending``.
