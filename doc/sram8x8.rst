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
``wl<row>`` and ``wwl<row>``. The array is not drawn yet, so it is signed off on its schematic.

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
pattern corners on the schematic, from the runs named below it.

.. list-table::
   :header-rows: 1
   :widths: 20 30

   * - corner
     - RSEL to a 50 mV split (ps)
   * - tt_27
     - 49.3
   * - ss_m55
     - 63.2
   * - ff_125
     - 41.8
   * - sf_125
     - 51.3
   * - fs_m55
     - 49.0

The figures come from ``signoff run signoff/sram8x8.toml`` on the schematic, in the CI run of
2026-12-23 at commit 90c6f31, pinned to 2 cores.

The sense-enable delay is the largest of these plus 50 ps of margin for skew between SAE and the
select lines across the array, rounded up to 120 ps. The least split at sense enable over all reads
is printed as ``least_split_mv`` and stays far above the 50 mV that a bit needs. The next issue
measures the delay again on the extracted array.

Pattern test
------------

``benches/pattern.sp`` is written by ``benches/make_pattern.py``. It writes a checkerboard, reads
every word, holds while every cell is struck with 100 fC, reads every word again 20 ns after the last
strike, and repeats this with the inverse pattern. In the checkerboard hold every cell holding 1 is
struck at Q and every cell holding 0 at QB. In the inverse hold the strikes are at S0 and S1. Each
hold strikes one node type at a time, 1 ns apart, and each strike is the double exponential of the
cell's strike bench. ``python -m hoist.post pattern`` reads the waveforms, finds every write from
WSEL and WE, and for every SAE pulse compares the latch outputs with the word last written to the
selected row. A bit is wrong when the latch reads it wrongly, leaves its outputs between 0.1 and
0.9 VDD, or when its split at sense enable is below 50 mV. The post script also writes
``pattern_reads.txt`` in the run folder, with one line for each read.

The split of column 0 on the first read after the first hold, and the time from RSEL to its first
50 mV, are also measured by ngspice ``meas`` on the raw simulation points (``split_check`` and
``split_delay_check``). A unit test runs the bench at tt_27 and holds them to the post script's
figures within 2 mV and 2 ps. The post script refuses a run whose bit lines are already split by
50 mV when a row is selected.

The same run gave these results, and the time of each corner's run on one core:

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
     - 226.9
     - 109
   * - ss_m55
     - 0
     - 256
     - 162.7
     - 263
   * - ff_125
     - 0
     - 256
     - 281.7
     - 95
   * - sf_125
     - 0
     - 256
     - 229.7
     - 96
   * - fs_m55
     - 64
     - 256
     - -221.1
     - 109

The least split of a correctly read bit is 162.7 mV at ss_m55. At fs_m55 the least split is
negative, because the 64 cells struck at Q or QB have flipped and read back inverted, as the next
section explains.

Strikes soon after an access
----------------------------

At fs_m55 every cell that is struck at Q or QB flips, while the strikes at S0 and S1 are held and
every other corner reads all 256 bits correctly. The Q and QB strikes come 1.7 to 9.7 ns after the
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

The cell's sizing is the search's choice, and the search does not measure a strike soon after an
access, so ``pattern/schematic`` stays open in ``signoff/pending`` with 64 wrong bits at fs_m55
until the cell is sized with such a strike among its constraints.
