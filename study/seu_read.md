# Strikes while the cell is read

The binding strike rows strike the cell in hold (seu_100fc) and 1 ns to 100 ns after an access
(seu_access). This study strikes it while WL is low, records three attempts to make it hold
there, and gives its critical charge during a read. The figures come from
`study/seu_read_attempts.py`, which writes the records in `study/seu_read/`, and from the
sign-off run named in the last section.

## The bench

`benches/seu_read.sp` is written by `benches/make_seu_read.py` and judged by `hoist.seu_read`.
One cell a case is read in the read bias: WWL low, BL and BLB held at VDD, and WL low from
1.02 ns to 1.50 ns. A 100 fC double-exponential strike (200 ps and 50 ps, as in the other strike
benches) hits each sensitive node of either stored value (Q and S0 for a stored 1, QB and S1 for
a stored 0), once as WL falls through VDD/2 (1.01 ns) and once halfway through WL low
(1.26 ns). That gives 8 cases. A case is upset when Q-QB or S1-S0 has the wrong sign 20 ns after
its strike, as in the after-access bench.

A run is refused, and gives no figure, when a cell does not hold its stored value in hold or
just before its strike (Q-QB within 0.25 VDD of zero, or S1-S0 of the wrong sign), when a strike
does not deliver its charge within 1 %, or when one of two cells read without a strike draws
less than 1 uA from its bit line 80 ps before WL rises. Only the sign of S1-S0 is held just
before a strike halfway through the read, because the read itself pulls S0 to within about
0.2 V of S1. The read current replaces the after-access bench's check that the weak S node moves,
so that a cell whose read leaves S0 alone can still be judged. A unit test compares it with a
DC operating point of the same bias on the schematic at tt_27 within 2 %.

## What fails

On the cell extracted with resistance and capacitance, the strikes on Q of a stored 1 and on QB
of a stored 0 upset the cell at every corner, both as WL falls and halfway through WL low. The
strikes on S0 and S1 hold. The row counts 4 upsets of 8 cases at each of the nine corners
against at most 0.

The least upsetting charge of each case was bisected to 0.5 fC on the same extracted cell
(record "Critical charge during a read"):

| corner | Q as WL falls | Q halfway | QB as WL falls | QB halfway | S0, S1 |
|---|---|---|---|---|---|
| tt_27 | 11.3 to 11.7 fC | 11.7 to 12.1 fC | 12.1 to 12.5 fC | 12.1 to 12.5 fC | more than 1000 fC |
| ss_m55 | 9.4 to 9.8 fC | 10.5 to 10.9 fC | 10.5 to 10.9 fC | 11.3 to 11.7 fC | more than 1000 fC |
| sf_m55 | 8.6 to 9.0 fC | 10.5 to 10.9 fC | 9.8 to 10.2 fC | 11.3 to 11.7 fC | more than 1000 fC |

Over the nine corners the least upsetting charge of Q or QB lies between 8.6 fC (Q as WL falls
at sf_m55) and 13.3 fC. In hold the same nodes hold at the 1000 fC ceiling. A sweep of Q
halfway through WL low at tt_27 with every step at 10 ps holds at 11.5 fC and upsets at 12 fC,
inside the bisection's bracket of 11.7 to 12.1 fC at the deck's forced steps.

## Cause

While WL is low, P1 ties S0 to BLB, which is at VDD. S0 is pulled down only through the PMOS P3,
whose gate is QB at 0 V, so P3 conducts less and less as S0 falls toward its threshold. S0
therefore settles high in a read: 0.966 V to 1.009 V 0.4 ns after WL falls on the extracted cell
(record "Critical charge during a read", section "Read level of S0"). With S0 high, N3 conducts,
and the pull-up of QB through P4 and N3 is held off by P4 alone, whose gate is Q. A strike that
pulls Q below ground turns P4 on and N2 off. N2 off lets P1 pull S0 to VDD, QB rises through P4
and N3, N6 turns on, and the cell latches the opposite value before Q's own pull-up through P5
and N5 can restore it. In hold, WL is high, S0 stays near its weak low level, N3 stays off and
the cell restores. A stored 0 fails the same way on QB, through P8, S1, N5 and P5.

## Attempts

Each attempt edits a copy of the committed schematic netlist and runs the bench at the nine
corners, once on the bare netlist and once with 3 fF added from S0 and from S1 to VSS, which
stands in for the Metal2 wiring that the extracted cell puts on those nodes. The records name
the commit they ran at.

1. **The gates of the stack devices** (record "Attempt 1 at seu_read"). N2 and N7 were first
   gated by S1 and S0. S1 is high for a stored 1 and carries PMOS diffusion only, so no strike
   can pull it down, and a strike on Q then no longer opens the read stack. The PMOS read access
   was also lengthened to 0.30 um and 0.50 um to weaken the pull of BLB on S0. Every variant
   upsets 4 of 8 cases at every corner, bare and wired. S0 still sits at 0.752 V to 1.005 V
   0.4 ns into a read, because the PMOS pull-down cannot hold it lower against any read current
   that reads the cell (15.7 uA to 27.3 uA at 0.50 um). Then every symmetric choice of the stack
   gates was run: N5 on S1 or Q, P5 on QB or S0, P7 on Q or S1 and N7 on QB or S0, mirrored in
   the other half, 16 cells in all. Each either upsets 4 or more cases at every corner where it
   can be judged, or does not hold or read a stored 1 at some corner.
2. **The storage loop resized** (record "Attempt 2 at seu_read"): the pull-downs N6 and N4
   narrower and longer and the pull-up stack stronger, so that Q restores against N6 while QB
   is limited to S0 minus a threshold, with the committed gating and with attempt 1's. Every
   variant upsets 4 of 8 cases at every corner.
3. **A read decoupled from the S nodes** (record "Attempt 3 at seu_read"): P8 and P1 connect the
   bit lines to nc and nd, the middle nodes of the read stacks, so that a read no longer reaches
   S0 or S1. With N2 and N7 gated by S1 and S0, every variant holds all 8 cases at every corner,
   but the cell can no longer be written. The S pair is then written only through two PMOS
   devices in series, and the regated N2 and N7 hold the S pair as a latch. In the first variant
   no write completes at six corners, and over the three variants WWTV reaches at most 203.3 mV
   (ff_125) against 250 mV. Of the 16 gate choices with the decoupled read, only the two with N7
   on S0 and P7 on Q hold every strike at the committed sizing, and neither writes at six
   corners. 200 random sizings of each of those two cells, drawn with fixed seeds, give the
   trade-off directly. Of the first cell's sizings, 136 hold every strike and none of them
   writes with WWTV above 0 mV at ss_m55 and fs_m55, while the 2 that write with WWTV of
   250 mV or more at both corners upset 4 cases. Of the second cell's sizings (P5 and P4 also
   gated by S0 and S1), 185 hold every strike and the best of them reaches 8.6 mV, while the one
   that writes upsets 2 cases at ff_125, and at tt_27 has an RSNM of 80.8 mV, 2.073 nW of hold
   power and 4 after-access upsets (record "Attempt 3 at seu_read", section "Random sizings of
   the decoupled cell").

## Conclusion

Within the structure that the requirements name, the S nodes reach the bit lines only through
the PMOS read access on WL. The write needs that path to pull S0 up and S1 down, and the read
opens the same path, so S0 is high in every read and QB is held low only by Q. Attempts 1 and 2
leave that path and keep every upset, whatever the gates of the stack devices. Attempt 3 removes
it, and then a sizing either holds the strikes or writes, never both. The row is
therefore recorded as out of reach, with its three attempt records named in the row's
`out_of_reach`, and it stays in `signoff/pending` with its figure. A mend would need a change
that the requirements do not allow here, such as a write path to the S nodes on a word line of
its own, and is not taken.

## Runs

- The three attempt records and the critical charge record: `study/seu_read_attempts.py --jobs 8`
  at the commit that each record names, on 2026-12-25, about 12 minutes of wall time on 8 cores.
- The row's figure at the nine corners: `signoff run signoff/rhsp16t.toml` at commit 54e47b9
  (report of 2026-12-25 18:03 UTC), the run that also gives the cell's datasheet.
