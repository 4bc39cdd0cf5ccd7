# Strike soon after an access

The pattern test on the array schematic reads 64 wrong bits at fs_m55: every cell struck at Q or
QB in the checkerboard hold flips, while every cell holds its S0 or S1 strike and every other
pattern corner reads all 256 bits. The cell's own strike bench holds 1000 fC at every corner, but
it starts the cell from its settled hold levels. In the array the Q and QB strikes come 1.7 to
9.7 ns after the last read of the cell's row.

`study/strike_after_write.py` runs the strike bench of `benches/seu.sp` with its hold bias replaced
by a write, editing a copy of the bench for every run. Each of its cells is written from the
opposite state at 1 ns, with ideal bit lines and word lines, and struck with 100 fC at Q, S0, QB
or S1 a given time after the write has ended. The upset rule and the delivered-charge check are
those of `hoist.seu`: a cell flips when either storage pair has the wrong sign 20 ns after the
strike.

    PYTHONPATH=. .venv/bin/python study/strike_after_write.py --jobs 5

Runs of 2026-12-23 on the schematic netlist, with the cell sizing of `sizing/rhsp16t.toml`, time
from the end of the write to the strike. The first run used a copy of the bench kept beside the
script (commit 90c6f31), and a second run with the bench edited at run time, as now, gave the
same table:

| corner | 10 ns | 20 ns | 50 ns | 100 ns | 300 ns | 1000 ns |
|---|---|---|---|---|---|---|
| tt_27 | holds | holds | holds | holds | holds | holds |
| ss_m55 | holds | holds | holds | holds | holds | holds |
| ff_125 | holds | holds | holds | holds | holds | holds |
| sf_125 | holds | holds | holds | holds | holds | holds |
| fs_m55 | Q, QB flip | Q, QB flip | Q, QB flip | Q, QB flip | holds | holds |

At fs_m55 the write leaves S0 of a stored 1 near the PMOS threshold, because only PMOS devices reach
S0, and S0 then sinks towards its hold level by leakage. In a run of the same lone cell, S0 was at
0.46 V 20 ns after the write, 0.42 V at 100 ns, 0.39 V at 300 ns and 0.36 V at 1 us, against
0.24 V at the hold operating point that the strike bench starts from. A read leaves S0 at the same
kind of level: in a copy of the fs_m55 pattern deck (with sense enable at 150 ps, run to 21 ns),
S0 of cell r0c0 was at 0.46 V just before its strike, 8.7 ns after its read. The same holds for QB and S1 of a stored 0.

In that run, a strike that took Q of r0c0 to -0.9 V pulled S1 from 1.2 V to 0.45 V within 50 ps,
S0 rose to 0.95 V, and QB followed, so the cell flipped. While S0 is high, the internal
pull-up P6 (gate S0) holds S1 only weakly.

## Changes tried

The changes below were run on copies of the fs_m55 pattern deck and of the cell netlist, outside the
repository's scripts. The lone-cell rows use the study script with `--netlist` on a copy of
`build/netlist/rhsp16t.spice` edited with sed (for example
`sed 's/^\(XP[26] .*\)w=0.15u/\1w=0.3u/'`), and the array rows use the same edit on the
`cells.spice` of the fs_m55 sign-off run.

| change | lone cell at fs_m55, 10 to 1000 ns | array pattern at fs_m55 |
|---|---|---|
| none | Q, QB flip up to 100 ns | 64 wrong bits |
| precharge PMOS 16 um in place of 1 um | | struck cell r0c0 flips, bit line held above 1.10 V (run to 21 ns) |
| only r0c0 struck | | r0c0 flips (run to 21 ns) |
| storage pull-up stack (N3, N5, P4, P5) at L 0.40 or 0.50 um | Q, QB flip at 20 and 100 ns | |
| N3 and N5 alone at L 0.50 um | Q, QB flip at 20 and 100 ns | |
| read pull-down stack P3 and P7 at W 0.20 or 0.30 um | Q, QB flip at 20 and 100 ns | |
| internal pull-ups P2 and P6 at W 0.20 um | Q, QB flip up to 100 ns | |
| P2 and P6 at W 0.25 um | Q, QB flip at 10 and 20 ns | |
| P2 and P6 at W 0.30 um | Q, QB flip at 10 ns, and every other corner holds | 0 wrong bits |
| P2 and P6 at W 0.45 um | holds | 0 wrong bits |

Neither the bit line nor the number of strikes is the cause, and only the internal pull-ups close
the window. Their cost, measured with the same benches on the schematic netlist:

| figure | P2, P6 at 0.15 um (searched) | 0.30 um | 0.45 um |
|---|---|---|---|
| WWTV at ss_m55, 1.2 V (mV) | 555.5 | 550.5 | 545.8 |
| WWTV at ss_m55, 1.08 V (mV) | 446.9 | 442.7 | 438.4 |
| RSNM at sf_125, 1.08 V (mV) | 225.0 | 225.0 | 225.0 |
| hold power at tt_27 (nW) | 0.176 | 0.190 | 0.200 |
| hold power at ff_125 (nW) | 27.9 | 30.4 | 32.5 |
| WAT at tt_27 (ps) | 31.9 | 32.2 | 32.5 |

The runs above were all made on the schematic netlist, which has no wiring. The next section shows
that the extracted cell holds these strikes without a wider pull-up.

## Least charge after an access

`benches/seu_access.sp` (written by `benches/make_seu_access.py`) is the after-access bench of the
cell's sign-off. Each of its 24 cells is written from the opposite state or read in the read bias,
with word lines active for 0.5 ns, and struck at Q, S0, QB or S1 1 ns, 10 ns or 100 ns after the
word lines are back at their hold levels. `study/access_margin.py` bisects the least charge that
upsets each case, within 5 fC up to 1000 fC. Each run strikes only the cases still open, each at
its own charge, and the least over the 24 cases is tabled with the case that sets it. The
bisection runs the deck at 10 ps steps everywhere, because the coarser steps that the sign-off
allows between its forced spans put this charge up to 38.7 fC too high (see "Step limit" below):

    PYTHONPATH=. .venv/bin/python study/access_margin.py --jobs 6

The extracted cell is the one that `signoff extract signoff/rhsp16t.toml` writes with RC
parasitics at the sizing of `sizing/rhsp16t.toml`. The schematic rows use
`build/netlist/rhsp16t.spice`, and the 3 fF rows add a 3 fF capacitor from S0 and from S1 to VSS
inside a copy of it, the wiring that the Metal2 tracks of the drawing put on those nodes. Run of
2026-12-24 at commit 2bf7c0f, `study/access_margin.py --jobs 6`: 13 bisections, 6166 ngspice CPU s
in 1114 s on 6 workers:

| netlist | corner | least upsetting charge | case | largest charge held | runs |
|---|---|---|---|---|---|
| extracted (RC) | tt_27 | more than 1000 fC | none | 1000 fC | 2 |
| extracted (RC) | ss_m55 | more than 1000 fC | none | 1000 fC | 2 |
| extracted (RC) | ss_125 | more than 1000 fC | none | 1000 fC | 2 |
| extracted (RC) | ff_m55 | 877.0 fC | qb_read_1ns | 873.4 fC | 10 |
| extracted (RC) | ff_125 | more than 1000 fC | none | 1000 fC | 2 |
| extracted (RC) | sf_m55 | more than 1000 fC | none | 1000 fC | 2 |
| extracted (RC) | sf_125 | more than 1000 fC | none | 1000 fC | 2 |
| extracted (RC) | fs_m55 | 419.9 fC | qb_write_1ns | 416.4 fC | 10 |
| extracted (RC) | fs_125 | 831.2 fC | qb_read_1ns | 827.7 fC | 10 |
| schematic | fs_m55 | 18.8 fC | q_write_1ns | 15.6 fC | 10 |
| schematic with 3 fF on S0 and S1 | fs_m55 | more than 1000 fC | none | 1000 fC | 2 |
| schematic | ss_m55 | 78.1 fC | q_read_1ns | 75.0 fC | 10 |
| schematic with 3 fF on S0 and S1 | ss_m55 | more than 1000 fC | none | 1000 fC | 2 |

The schematic upsets at 18.8 fC at fs_m55 (Q of a stored 1, 1 ns after its write) and at 78.1 fC at
ss_m55 (Q, 1 ns after a read), below the 100 fC of the row. The same schematic with 3 fF on S0 and
S1 holds every case at 1000 fC at both corners, and no case of the extracted cell upsets below
419.9 fC at any corner. The wiring on S0 and S1 is therefore what holds the cell after an access,
and the after-access row is judged on the extracted cell, as every row of the cell is.

The bisection is checked against a sweep of one case alone in 25 fC steps, QB of a stored 0 struck
1 ns after its write at fs_m55 on the extracted cell, both at 10 ps steps. The sweep holds at
400 fC and first upsets at 425 fC, and the bisection brackets the charge between 416.4 fC (held)
and 419.9 fC (upset), inside that step.

## Step limit

The sign-off deck forces 10 ps steps through the access and for 2 ns after each strike, and allows
up to 250 ps elsewhere, a fourth of the shortest delay from an access to its strike. Runs of
2026-12-24, one core a run, compare it with other steps at fs_m55. On the schematic at commit
dccd64f, 10 ps everywhere took 94 s and the deck 33 s, with every one of the 168 pair and disturb
levels within 0.9 mV and the same 10 upsets. On the extracted cell, the sign-off deck of the CI run
at commit a02ae71 (at most 50 ps) took 109 s, and the same deck with at most 250 ps took 82 s, with
every level within 0.6 mV and no upset in either. `tests/test_seu_access.py` repeats the first
comparison on two cases at fs_m55 and holds every level within 5 mV.

The forced steps hold every level of a strike at 100 fC within 0.9 mV of a run at 10 ps
everywhere, but a cell struck near its least upsetting charge stays close to its metastable point
for longer than the forced span, and there the step limit decides which way it falls.
`study/access_steps.py` bisects the case that sets the least charge at each corner alone, at three
limits, on the extracted cell that `study/access_margin.py` writes (run of 2026-12-24 at commit
12d675a, `study/access_steps.py --jobs 2`, 313 ngspice CPU s in 169 s, and again with the same
figures after the step limit moved into the deck generator):

| corner | case | 10 ps everywhere | at most 50 ps | at most 250 ps |
|---|---|---|---|---|
| fs_m55 | qb_write_1ns | 419.9 fC | 430.5 fC | 434.0 fC |
| ff_m55 | qb_read_1ns | 877.0 fC | 873.4 fC | 887.5 fC |
| fs_125 | qb_read_1ns | 831.2 fC | 841.8 fC | 869.9 fC |

Each case alone at 10 ps gives the same charge as the full bisection above, where it shared its
runs with the other open cases. The 50 ps limit, which the deck had before commit dccd64f, gave
the figures of the earlier run of this study (430.5 fC at fs_m55), 10.5 fC too high. The least
charge after an access is therefore 419.9 fC, 4.2 times the 100 fC of the row.

The coarser limits put the least charge up to 38.7 fC too high, which is more than the 5 fC bracket
of the bisection but far from the 100 fC of the row. The sign-off and the search therefore strike
at the forced steps, and the bisection runs at 10 ps everywhere.

The sign-off deck has since moved its breakpoints from 10 ps to 20 ps apart, which holds the steps
in the forced spans at 10 ps or less in fewer of them, and solves with KLU. The study "CI run time"
(section Strike and read-access benches) compares it with the deck above. The bisection here keeps
its 10 ps everywhere.
