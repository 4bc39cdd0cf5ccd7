# Second methods

Every figure that hoist or a post script takes itself is compared with a second method by a unit
test in `make test`. This file gives the results of those tests at the runs named below, and the
cases where the two methods differ by more than their agreement.

## Bitcell

At tt_27 on the schematic netlist at the sizing of the search with lengths (`sizing/rhsp16t.toml`)
unless the line says otherwise, run of 2026-12-23:

| figure | second method | agreement | result |
|---|---|---|---|
| hold_power_nw | transient average from the same state | 2 % | 0.1761 against 0.1761 nW |
| rsnm_mv | largest nested square by direct search on the unrotated curves | 2 mV | 273.25 against 273.39 mV |
| wwtv_mv | DC sweep of the word lines, crossings found by ngspice `meas` | 20 mV | 623.8 against 681.4 mV, missed |
| qcrit_pair_fc | sweep from 0 to 20 fC in 0.5 fC steps in an ngspice control loop | 0.5 fC | 4.30 against 4.5 fC, both stored values |
| q_s0_um, qb_s1_um | hand value from the drawn Activ coordinates of the committed layout | 0.01 um | 1.820 against 1.82 um, and 3.337 against 3.337 um for Q alone to S0 alone |
| rat_ps | C x 50 mV / I_read, with C from an AC run of the 64-cell bit line and I_read from a DC operating point | 20 % | 60.84 against 57.67 ps (C 50.63 fF, I_read 43.90 uA) |
| wat_ps | the same run timed by ngspice `meas` on its own vectors | 0.5 ps | 31.86 against 31.86 ps, both directions |
| rsnm_mc_mv in the search | the formula on three samples, worked out in the test | exact | 170 mV from 190, 200 and 210 mV, and 160 mV at 1.08 V |
| least margin of the choice | the normalised margins worked out in the test | exact | 10 over 150 mV at the supply ends, 8 over 100 mV against 8 over 150 mV |
| hypervolume in the benchmark | inclusion and exclusion of two boxes, and one box against the reference point | exact | 1.5 and 35 x 225 x 0.4 x 15 |
| ngspice CPU time of a run | the CPU time of all children of the test process, from getrusage | 0.02 s | 0.203 against 0.203 s for two runs |
| eqm | hand calculation of the formula on round figures | exact | 2500 |
| cell width at a longer channel | hand: 8 gates across the cell, each longer by the step | 0.006 um | 9.350 against 7.990 + 8 x 0.17 um, and 10.950 at 0.50 um |
| Monte Carlo sigma in `study/crossings.py` | the sigma that `signoff sim` prints for the same run | 0.005 mV | 8.463 against 8.46 mV at tt_27 and 1.08 V |

The RAT hand figure is 5.2 % below the bench at the sizing of the search with lengths. It was 15.2 %
above the bench at the first search's sizing and 17.7 % below it at the paper's ratios. The hand
figure takes the read current at one DC bias point, while in the bench the current changes as WL
falls and the bit line moves, so the estimate holds only to the 20 % that the test allows.

The WWTV comparison is a listed miss (`tests/test_benches.py`, marked xfail). The 20 ns ramp crosses
about 1 ns after the DC trip point, because the write takes that long to complete near the trip, so
the ramp figure reads 58 mV lower (60 mV at the first search's sizing and 76 mV at the paper's
ratios). With the ramp stretched to 2 us the same bench and measure give 678.8 mV, within 3 mV of
the DC sweep, and that case is kept as a passing test. The ramp figure is the lower, so the 20 ns
row is the stricter of the two.

## Strikes while the cell is read

The strike-during-read bench (`tests/test_seu_read.py`, run of 2026-12-25) and its study
(`study/seu_read_attempts.py`, run of 2026-12-25 on the extracted cell):

| figure | second method | agreement | result |
|---|---|---|---|
| read current of the unstruck read, at 1.42 ns | DC operating point of the same read bias on the schematic at tt_27 | 2 % | 43.92 against 43.90 uA |
| upsets and pair levels at the forced steps | the same two cases at tt_27 with every step at 10 ps | the same upsets, 5 mV | q_mid upset and s0_fall held in both |
| S0 of a stored 1 0.4 ns into a read, in the study | DC operating point of the same read bias on the schematic at tt_27 | 5 mV | 0.9860 against 0.9861 V |
| least upsetting charge of q_mid at tt_27, bisected | a sweep at fixed charges with every step at 10 ps | within the 0.5 fC bracket | holds at 11.5 fC and upsets at 12 fC, against 11.7 to 12.1 fC |

## Read bench with both stored values

The read bench simulates the stored-0 read only, because a second column more than doubles its run
time. A bench with both columns was run once at the nine corners on the extracted cell, outside CI,
and the stored-0 read was the slower by 1.1 to 2.1 ps at every corner.

## Sense amplifier

At tt_27 on the schematic netlist at the searched sizing (`sizing/sense_amp.toml`), run of
2026-12-23:

| figure | second method | agreement | result |
|---|---|---|---|
| offset_mv by bisection | the stepped split on the same sample (seed 1) | 0.5 mV | 0.195 against 0.250 mV |
| cin_ff | the charge that a 10 mV ramp of BL over 10 ns draws, against a flat copy | 5 % | 2.1334 against 2.1328 fF |
| delay_ps | ngspice `meas` on the same resolve run, SAE at VDD/2 to the falling output at VDD/2 | 0.5 ps | 179.74 against 179.74 ps and 174.62 against 174.62 ps |
| 3 sigma offset in the search | the formula on three and five samples, worked out in the test | exact | 50.1 mV, both signs |
| area_um2 in the search | the area that `signoff` reports for the same drawing | 0.01 um2 | 45.22 against 45.224 um2 |

The resolve bench takes its supply from the header. At tt_27 its delay is 179.7 ps at 1.2 V and
220.2 ps at 1.08 V on the schematic.

The output levels at the end of a shortened sense enable, which the study "Supply crossings of the
sense amplifier" gives for SAE above VDD/2 for 0.85 ns, were compared once with ngspice `meas`
(`find v(out) when v(sae)=0.54 fall=1`, and the same for OUTB and the second decision) on the same
scratch run, ss_125 at 1.08 V, on the extracted amplifier of the sign-off run at 823b948, on
2026-12-25. The higher output was 0.784 against 0.783 VDD for the positive split and 0.802 against
0.802 VDD for the negative split. The measure reads the last 2 ps sample with SAE above VDD/2, so
it may read up to one sample early. This comparison is not a unit test.

## Array

The split at sense enable and the delay from RSEL to a 50 mV split are checked on the short column
read at tt_27 on the array extracted by `signoff extract`. It is written by the pattern's generator
and read by the pattern's measure, and it takes 7 ns of simulated time against the pattern's 114.2 ns.
ngspice `meas` on the raw points is held against the post script on the linearized data, for column
0 on the read of the inverse word of row 7, which holds 1 there (`pytest -s tests/test_pattern.py
-k meas`). In the run of 2026-12-25 on commit c7ec0b8, with the earlier 170 ps delay, the split
was 198.50 against 198.50 mV, held within 2 mV, and the delay 82.66 against 82.66 ps, held within
2 ps. With the 270 ps delay the same test gave 293.14 against 293.14 mV and 82.27 against 82.27 ps.

The latch settle time (`settle_ps`, SAE at VDD/2 to both outputs past 0.9 and 0.1 VDD for the last
time before SAE falls) is held in the same test against `meas` on the raw points: OUTB0 falling
through 0.1 VDD after sense enable, or OUT0 crossing 0.9 VDD for the last time if that is later. The
post script takes the first 10 ps sample in the settled state, so it may read up to one step later.
In the same run with the 270 ps delay and 0.85 ns of sense enable, the settle time was 410.0
against 403.7 ps, held between 1 ps below and 11 ps above meas.

The CPU time that `study/crossings.py` records for a study (`cpu_seconds`, from getrusage of its
finished children) was compared once by hand with the sum of the wall times of its runs, which it
should nearly match because each sim runs one ngspice thread, apart from the Monte Carlo runs,
which run two samples side by side part of the time. In the array's study of
2026-12-25 at commit 03f7ece the two were 2948 s and 2962 s, and in the sense amplifier's study
1936 s and 1951 s, within 1 %. This comparison is not a unit test.

Before commit 8c8e8e4 the same comparison ran on the pattern, for column 0 on the first read after
the first hold. In the run of 2026-12-24 on the tree of commit 4dded82, the split was 215.21
against 215.21 mV and the delay 80.89 against 80.89 ps.

The test ran on the schematic before. With the 170 ps sense-enable delay the schematic reads 12
wrong bits at tt_27 (rows 0, 3 and 4, every cell struck at Q), because its cells lack the S-node
wiring, so it no longer serves as the test's netlist.
