8x8 RHSP16T array
=================

The array stores eight words of eight bits in RHSP16T cells, one word a row. Each column has a
precharge, a write driver and the latch sense amplifier of ``cells/sense_amp.sch``, and each row
has a WL driver and a WWL driver. The row selects, the precharge, write enable, data and sense
enable are ports that you drive, because the decoder and the replica timing belong to the tiled
array of the next release.

The schematic ``cells/sram8x8.sch`` is written by ``cells/make_sram8x8.py``, so edit the script
and run it again rather than the schematic. Every cell is its own instance, ``xr<row>c<column>``,
so that the pattern can strike each cell's Q, QB, S0 and S1 by name. Every figure below is
measured by ``signoff run signoff/sram8x8.toml`` on the array extracted from its layout with
capacitance only, because a pattern run on the RC extraction does not fit in CI.

Ports
-----

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - RSEL0 to RSEL7
     - input
     - read select of a row, active high, the input of its WL driver; also asserted with WSEL in a write
   * - WSEL0 to WSEL7
     - input
     - write select of a row, active high, the input of its WWL driver
   * - PCB
     - input
     - active low, precharges and equalises every bit-line pair to VDD
   * - WE
     - input
     - write enable, active high, turns on the write drivers
   * - D0 to D7
     - input
     - data written into the selected word
   * - SAE
     - input
     - sense enable of every column's sense amplifier, active high; low precharges its outputs
   * - OUT0 to OUT7, OUTB0 to OUTB7
     - output
     - sense amplifier decisions, OUT high for a stored 1
   * - VDD
     - supply
     - 1.2 V supply
   * - VSS
     - supply
     - ground, which also taps the substrate

Periphery
---------

Every periphery device is a thin-oxide sg13_lv device at L = 0.13 um.

.. list-table:: Periphery
   :header-rows: 1

   * - Cell
     - Devices
     - Role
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
     - one inverter
     - WL low while RSEL is high
     - 1.0 (n), 2.0 (p)
   * - wwl_driver
     - two inverters
     - WWL high while WSEL is high
     - 0.3 and 0.6, then 1.0 and 2.0

The WL driver is a single inverter because WL gates the PMOS read access and is active low, so
RSEL keeps the same sense as WSEL.

Layout
------

``layout/sram8x8.py`` draws the array flat from the blocks' own layout scripts. It tiles the
signed-off cell 8 x 8 with odd rows mirrored, so that neighbouring rows share their rails, places
the row drivers to the left and the column periphery and the sense amplifiers below. Each word
line runs in Metal3 and drops onto every cell's pin. The Metal1 rails reach two Metal2 supply
straps on the right. Every port is labelled on its metal, and so are the bit lines, the word lines
and Q, QB, S0 and S1 of every cell, under the name that the schematic's net takes once flattened
(``xr3c5_q``).

Operation
---------

In hold, PCB is low, so every bit line sits at VDD, WL is high and WWL is low. Every cycle lasts
1.4 ns and every edge takes 20 ps. Times are from the start of the cycle.

.. list-table:: Cycle timing
   :header-rows: 1

   * - Signal
     - Write
     - Read
     - Hold
   * - PCB
     - high from 0.05 to 0.80 ns
     - high from 0.05 to 1.25 ns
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
     - high for 0.85 ns, from the sense-enable delay after RSEL
     - low

A write asserts both selects, because the cell writes with WL low and WWL high, and D is set at
the start of the cycle. A stored 1 discharges BLB through the PMOS read path, so OUT ends high.

SAE must follow RSEL by 270 ps and stay high for 0.85 ns. The delay is a timing requirement of the
array, because the word line, its driver and the periphery on the bit line all add to the cell's
own read access. It covers the largest delay from RSEL to a 50 mV split on the extracted array
over the whole supply range, 205.7 ps at ss_m55 and 1.08 V, with 64 ps of margin for skew between
SAE and the select lines. The width holds SAE until the outputs of the slowest latch are past 0.9
and 0.1 VDD, 730 ps after SAE rises at ss_125 and 1.08 V. Both figures are from the supply
crossings in ``study/crossings_sram8x8.md``.

Operating conditions
--------------------

.. list-table:: Operating range
   :header-rows: 1

   * - Parameter
     - Least
     - Nominal
     - Greatest
     - Unit
   * - supply (VDD)
     - 1.08
     - 1.2
     - 1.32
     - V
   * - temperature
     - -55
     - 27
     - 125
     - C

The pattern runs at typical, both speed extremes and the two skew corners that limit read and
write. Res and cap name the kit's corners of the wiring, and typ is the kit's typical section.

.. datasheet:: corners

Specification
-------------

``benches/pattern.sp`` writes a checkerboard, reads every word, holds while every cell is struck
with 100 fC, reads every word again 20 ns after the last strike, and repeats this with the inverse
pattern. The checkerboard hold strikes Q of every stored 1 and QB of every stored 0, and the
inverse hold strikes S0 and S1. A bit is wrong when the latch reads it wrongly, leaves its outputs
between 0.1 and 0.9 VDD, or when its split at sense enable is below 50 mV.

``benches/column_read.sp`` is the short column read. It writes a checkerboard word into row 7, the
row farthest from the sense amplifiers, reads it, writes the inverse word and reads that, so every
column reads both values. The pattern's generator writes it and the pattern's measure reads it,
with the same map from each column to its OUT and OUTB.

.. datasheet:: binding

Stretch rows are measured and reported, but gate nothing.

.. datasheet:: stretch

Figures by corner
-----------------

.. datasheet:: by_corner

Read timing
-----------

The pattern bench measures, on every read, the split between BL and BLB when SAE crosses VDD/2
and the time from RSEL at VDD/2 to the first 50 mV of split. The table gives the least split and
the largest delay over all reads at each corner.

.. datasheet:: pattern

.. datasheet:: read

Reads of one row in consecutive cycles leave less split, because each read leaves the cell's low
storage node higher for the next one. The split drops on the second read and then holds. The table
gives the least split over six back-to-back reads of rows 0 and 7, after a 20 ns wait and in the
cycle after the write, from the study "Back-to-back reads" (section Results). Its runs were made on
2026-12-25 at commit 03f7ece, with ``study/back_to_back.py --jobs 4`` and the same with
``--no-hold``, each on four cores of an 8-core machine. No read falls below the 50 mV of the
least-split rule.

.. list-table:: Back-to-back reads, least split at sense enable (mV)
   :header-rows: 1

   * - Corner
     - First read after the wait
     - Later reads after the wait
     - Reads after a write, no wait
   * - tt_27
     - 288.2
     - 281.5
     - 276.8
   * - ss_m55
     - 221.1
     - 208.0
     - 161.4
   * - ff_125
     - 354.0
     - 347.4
     - 346.6
   * - sf_125
     - 302.7
     - 296.8
     - 289.6
   * - fs_m55
     - 273.4
     - 266.2
     - 264.1

Layout checks
-------------

.. datasheet:: layout

Planted faults
--------------

The planted fault ``swapped_column`` places the sense amplifier of column 3 mirrored about its own
axis, so BL reaches its BLB input. Its extraction fails LVS, so only the labels name the nets, and
the short column read must read the bits of that column wrong. In every sign-off it reads 2 wrong
bits of 16 at each of the five corners, column 3 on both reads.

The pattern itself was run once with the fault planted, outside CI, so that the path from the
strike labels to each column's decision is still exercised under a layout fault. It read 32 wrong
bits of 256 at each of the five corners, every one in column 3, where the fault-free array reads
none. That run was ``signoff sim signoff/sram8x8.toml pattern -j 2 --samples 0`` on a clean clone
of commit 8c8e8e4 with ``tests/faults/swapped_column.patch`` applied and the layout rebuilt, on
2026-12-25 (330 s on 2 cores).

.. datasheet:: faults

Run
---

.. datasheet:: run
