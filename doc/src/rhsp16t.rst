RHSP16T bitcell
===============

The RHSP16T is a radiation-hardened polar bitcell of sixteen transistors, from "Soft Error-Tolerant
and Highly Stable Low-Power SRAM for Satellite Applications" (Applied Sciences, 2025, section 2).
It stores its value on two storage nodes, Q and QB, that carry NMOS diffusion only, and two
internal nodes, S1 and S0, that carry PMOS diffusion only. A particle strike can therefore upset
only one node of each pair for a given stored value. In hold and after an access the other pair
restores it. While WL is low, a 100 fC strike on Q of a stored 1 or on QB of a stored 0 upsets the
cell (see Strikes while the cell is read). Writes go
through an NMOS access pair on WWL and reads through a PMOS access pair on WL. Every device is a
thin-oxide sg13_lv_nmos or sg13_lv_pmos at 1.2 V.

Every figure below is measured by ``signoff run signoff/rhsp16t.toml`` on the cell extracted from
its layout with resistance and capacitance.

Ports
-----

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - BL, BLB
     - inout
     - bit lines, precharged to VDD in hold and read
   * - WL
     - input
     - read word line, active low (PMOS access)
   * - WWL
     - input
     - write word line, active high (NMOS access)
   * - VDD
     - supply
     - 1.2 V supply
   * - VSS
     - supply
     - ground, which also taps the substrate

Operation
---------

In hold, WL is high, WWL is low and both bit lines are precharged to VDD. To read, you release
the precharged bit lines and pull WL low. A stored 1 discharges BLB and a stored 0 discharges BL
through the PMOS read path, so the sense amplifier sees a split of either sign. To write, you
drive BL to the data and BLB to its complement, then raise WWL and pull WL low together. The
cell writes through both access pairs at once. The Verilog model ``verilog/rhsp16t.v`` therefore
writes only while WWL is high and WL is low, and it gives X on the stored bit when WWL is high and
WL is not low.

.. list-table:: Device sizes
   :header-rows: 1

   * - Group
     - Devices
     - W / L (um)
   * - access_n
     - N8, N1
     - 0.45 / 0.13
   * - access_p
     - P8, P1
     - 0.45 / 0.13
   * - pulldown
     - N6, N4
     - 0.395 / 0.13
   * - pullup_stack
     - N5, P5, N3, P4
     - 0.15 / 0.29
   * - internal_pullup
     - P6, P2
     - 0.15 / 0.13
   * - read_stack
     - P7, P3
     - 0.49 / 0.14
   * - read_partner
     - N7, N2
     - 0.425 / 0.13

The pull-up stack is drawn at L = 0.29 um because the longer channel holds the read margin at the
low supply and lowers the leakage when hot.

Layout
------

The NMOS devices lie in the lower row and the PMOS devices in one NWell in the upper row. The cell
is split into two mirrored halves. The left half holds every diffusion on Q, S1, nb and nc, and
the right half every diffusion on QB, S0, na and nd, so that a single strike cannot reach a pair
of nodes that upsets the cell together. Diffusion on Q or nb must lie at least 1.62 um from
diffusion on S0 or nd, and QB or na from S1 or nc. BL and BLB run vertically in Metal2 at the
cell edges. Q, QB, S0 and S1 are labelled on their Metal2 tracks so that a testbench can probe
them after extraction.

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

A binding row must hold at every corner it names. The critical charge search stops at 1000 fC, so
a node that holds at that charge is given as more than 1000 fC. The seu_100fc row strikes the cell
in hold, with WL high, and seu_access strikes it after an access. Both hold only there: a 100 fC
strike on Q or QB while WL is low upsets the cell, and the seu_read row, which counts those
upsets, is not met.

.. datasheet:: binding

Stretch rows are measured and reported, but gate nothing.

.. datasheet:: stretch

Figures by corner
-----------------

.. datasheet:: by_corner

The supply rows repeat RSNM and WWTV at both ends of the supply range.

.. datasheet:: by_supply

The mismatch rows run 40 samples of local mismatch at the typical corner. Their figure is the
mean minus 3 sigma.

.. datasheet:: monte_carlo

Read and write margins
----------------------

RSNM is the side of the smaller of the two squares that fit between the butterfly curves, found
by the rotated-square method.

.. datasheet:: butterfly

WWTV is VDD minus WWL at the later of the Q/QB and S1/S0 crossings while WWL rises over 20 ns.
The figure is the lower of the two write directions.

.. datasheet:: write_trip

Strikes after an access
-----------------------

An access leaves the weak S node away from its hold level for hundreds of nanoseconds, so the
cell is also struck with 100 fC at each sensitive node 1 ns, 10 ns and 100 ns after a write and
after a read. A case is upset when Q-QB or S1-S0 has the wrong sign 20 ns after its strike.

.. datasheet:: strike

Strikes while the cell is read
------------------------------

The cell is also struck with 100 fC at each sensitive node of either stored value while it is
read: once as WL falls through VDD/2 and once halfway through the 0.5 ns of WL low, with both bit
lines held at VDD. A case is upset when Q-QB or S1-S0 has the wrong sign 20 ns after its strike.
Strikes on S0 and S1 hold. Strikes on Q of a stored 1 and on QB of a stored 0 upset the cell at
every corner, so seu_read counts 4 upsets of 8 cases.

While WL is low, P1 ties S0 to BLB, and S0 can be pulled down only through the PMOS P3, so S0
sits at 0.97 to 1.01 V in a read and N3 conducts. The pull-up of QB is then held off only by P4,
whose gate is Q. A strike that pulls Q below ground turns P4 on and N2 off, QB rises, and the cell
latches the opposite value. The least charge that upsets Q or QB in a read is 8.6 to 13.3 fC over
the nine corners, least at sf_m55. The write needs the same path from the bit lines to S0 and S1,
and three attempts to mend the cell within its structure failed (study "Strikes while the cell is
read"), so the row is recorded as out of reach and stays open.

Electric quality metric
-----------------------

The EQM is Qcrit x RSNM x WWTV / (hold power x WAT x RAT x area), taken at tt_27 from the figures
of the same run. Qcrit is the least critical charge of a single node, and enters the metric as
1000 fC when every node holds at the ceiling, so the metric is then a lower bound.

.. datasheet:: eqm

Layout checks
-------------

.. datasheet:: layout

Planted faults
--------------

Each fault is planted in a copy of the project, and the row named must fail on it.

.. datasheet:: faults

The fault wide_s_pullups draws P2 and P6 at 0.45 um, and the WWTV row does not catch it. The
write trips when S0 has risen nearly to S1, with both S nodes still 111 to 277 mV below VDD, so
P2 and P6 have almost no gate drive at the trip and the wider devices move WWTV by only 0.5 to
8.2 mV. Three attempts to catch the fault with the cell's own benches on the extracted cell are
recorded in the study "Planted fault wide_s_pullups", section "Attempts". At 1.08 V and 1.32 V at
every corner, WWTV fell from 399.85 to 397.17 mV at the worst point (ss_m55, 1.08 V). The worst
of 40 mismatch samples at ss_m55 and 1.08 V fell from 371.43 to 370.41 mV. The S1/S0 crossing
alone moved by at most 8.6 mV, and no other row of the cell failed. The faulted cell reads
slightly faster and takes 13 % more hold power at tt_27 (0.195 nW against the 1 nW bound). Every
figure stays far inside its bound, so the miss remains an open item.

Run
---

.. datasheet:: run
