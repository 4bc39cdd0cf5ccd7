Latch sense amplifier
=====================

The array reads through a latch sense amplifier with a clocked tail. Its offset decides how small
a bit-line split the memory can trust. While SAE is low, both outputs and both inner nodes are
precharged to VDD and OUT is equalised with OUTB. When SAE rises, the tail turns on and the NMOS
input pair on BL and BLB pulls one side of the cross-coupled inverters down first. Both outputs
start high and only one falls. OUT ends high when BL is the higher input, so OUT carries the
cell's stored value (a stored 1 discharges BLB). Every device is a thin-oxide sg13_lv device.

Every figure below is measured by ``signoff run signoff/sense_amp.toml`` on the amplifier
extracted from its layout with resistance and capacitance.

Ports
-----

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - BL, BLB
     - input
     - bit lines, near VDD during a read
   * - SAE
     - input
     - sense enable, active high; low precharges the outputs
   * - OUT, OUTB
     - output
     - decision, OUT high when BL is the higher input
   * - VDD
     - supply
     - 1.2 V supply
   * - VSS
     - supply
     - ground, which also taps the substrate

Operation
---------

You hold SAE low while the bit lines split, then raise it once the split is large enough. The
decision is read at the end of sense enable, when the output on the higher input must be above
0.9 VDD and the other below 0.1 VDD. The decision holds until SAE falls again. The inner
precharge and the equaliser clear what one decision leaves for the next.

.. list-table:: Device sizes
   :header-rows: 1

   * - Group
     - Devices
     - W / L (um)
   * - tail
     - NT1, NT2 (gate SAE)
     - 0.3 / 0.13
   * - input_pair
     - NI1 (gate BL), NI2 (gate BLB)
     - 1.945 / 0.13
   * - latch_n
     - NL1, NL2
     - 2 / 0.5
   * - latch_p
     - PL1, PL2
     - 0.5 / 0.13
   * - precharge
     - PC1 (OUTB), PC2 (OUT)
     - 1 / 0.13
   * - inner_precharge
     - PX1 (xl), PX2 (xr)
     - 0.5 / 0.13
   * - equalizer
     - PE (OUT to OUTB)
     - 1.005 / 0.13

The bit lines sit near VDD, so the input pair leaves saturation before the latch NMOS pair turns
on, and the latch pair's mismatch reaches the input nearly unattenuated. The latch NMOS pair is
therefore drawn at L = 0.5 um.

Layout
------

The amplifier is mirror-symmetric about a vertical axis. The left half holds the BL side and the
right half is its mirror image, with the equaliser on the axis. The NMOS row is at the bottom and
the PMOS row in one NWell at the top. BL and BLB run full height in Metal2 at the cell edges,
where the bitcell has them, so the amplifier fits under a column of the array. Each output runs
beside its own SAE track at the same spacing, so that the rising SAE kicks both alike.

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

Each row of the specification is measured at these corners. Res and cap name the kit's corners
of the wiring, and typ is the kit's typical section.

.. datasheet:: corners

Specification
-------------

The offset is found on each mismatch sample by bisecting a split stepped from -200 mV to 200 mV,
and the row holds the mean plus and minus 3 sigma of 40 samples. The resolve bench applies a
50 mV split of either sign with 5 fF on each output and holds SAE high for 1.45 ns for each
decision. Its delay runs from SAE at VDD/2 to the falling output at VDD/2, the slower of the two
decisions. The array holds SAE high for only 0.85 ns. Within that time a 50 mV split still
decides with the right sign, but it does not reach full swing at ss_125 at 1.08 V and 1.2 V or at
fs_125 at 1.08 V (study "Supply crossings of the sense amplifier", scratch run at 823b948). The
array therefore relies on its larger split at sense enable, which is at least 76.8 mV, on the
short column read at ss_m55 and 1.08 V (study "Supply crossings of the 8x8 array", run at
03f7ece).

.. datasheet:: binding

Stretch rows are measured and reported, but gate nothing.

.. datasheet:: stretch

Figures by corner
-----------------

.. datasheet:: by_corner

Offset
------

.. datasheet:: monte_carlo

.. datasheet:: offset

Layout checks
-------------

.. datasheet:: layout

Planted faults
--------------

Each fault is planted in a copy of the project, and the row named must fail on it.

.. datasheet:: faults

Run
---

.. datasheet:: run
