# CI run time

`.ci/run` must finish within 60 minutes, and the plan keeps 10 minutes of margin under that. The
machine's speed varies by a factor of up to 1.7 between runs of the same commit (3466 s and 2066 s
for commit e7e41ff), so a budget is held as a ratio against a reference run made in the same
session on the same machine. The present CI must take at most 0.55 of the time of commit e7e41ff,
which leaves room for the tiled array with replica timing.

## Ratio against e7e41ff

RATIO_SECTION

## Strike and read-access benches

Three decks of the bitcell carried most of its sign-off time and most of the search's short form:
the strike bench, the after-access bench and the read-access bench. Each was changed so that it
takes fewer steps or cheaper ones, with the same figures within the tolerance given below. The old
and new decks were run side by side with `signoff sim signoff/rhsp16t.toml BENCH --corner C -j 1
--samples 0` on 2026-12-25, the old ones on a clean clone of commit 446e605 on core 0 and the new
ones on the working tree that became commit 8c8e8e4 on core 1 (the after-access bench again with its
final 20 ps spacing). CPU is the user time of the whole `signoff sim` call.

| bench | corner | CPU before | CPU after | figures before | figures after |
|---|---|---|---|---|---|
| seu | ss_m55 | 28.0 s | 9.2 s | pair 8.203 fC and 8.984 fC, singles 1000 fC | the same |
| seu | fs_m55 | 27.4 s | 10.2 s | pair 9.766 fC and 10.55 fC, singles 1000 fC | the same |
| seu | ff_m55 | 30.1 s | 9.2 s | pair 10.55 fC and 10.94 fC, singles 1000 fC | the same |
| seu_access | ss_m55 | 41.6 s | 14.1 s | 0 upsets of 24 | 0 upsets of 24 |
| seu_access | fs_m55 | 29.8 s | 13.1 s | 0 upsets of 24 | 0 upsets of 24 |
| rat | ss_m55 | 34.3 s | 7.5 s | 91.398 ps | 91.398 ps |
| rat | fs_m55 | 12.1 s | 6.9 s | 79.757 ps | 79.757 ps |

The stated tolerances are 5 mV on every level that a bench measures, 0.1 % on the charge that a
strike delivers, and no change in a bisected charge or a time figure. The new decks hold them:

- **Strike bench.** The old deck stepped at 10 ps for all 21 ns. The new one places breakpoints
  20 ps apart from 0.9 ns to 3 ns, which holds the steps at 10 ps or less through the strike
  because ngspice restarts at a tenth of the gap after each breakpoint, and allows 250 ps steps in
  the recovery. It also solves with KLU. Every pair level 0.1 ns before and 20 ns after the
  strike, over all 288 measures of the nine runs a corner, moved by at most 3.0 mV at ss_m55,
  0.2 mV at fs_m55 and 0.6 mV at ff_m55, and every delivered charge by at most 0.03 %. Breakpoints
  25 ps apart were tried first and refused, because they moved an S-pair level 20 ns after a
  1000 fC strike by 7.6 mV at ff_m55, beyond the 5 mV. The step limit of the recovery (50 ps,
  100 ps or 250 ps) and the solver made no difference to that level.
- **After-access bench.** The old deck forced 10 ps steps with breakpoints 10 ps apart, which gave
  about 4.3 steps for every 10 ps, because each breakpoint restarts the step at a tenth of the
  gap. At fs_m55 on one core it took 3483 steps in 31.9 s, of which the forced spans took about
  2900 and the 100 ns quiet holds only about 270. The new deck spaces the breakpoints 20 ps apart,
  which keeps every step in the spans at 10 ps or less, and solves with KLU: 2019 steps in 13.0 s.
  Every pair and disturb level moved by at most 0.26 mV at ss_m55 and 0.54 mV at fs_m55, and
  every delivered charge by at most 0.03 %. A spacing of 25 ps was tried first and was refused,
  because it moved a disturb level by 6.2 mV against steps of 10 ps everywhere, beyond the 5 mV of
  `tests/test_seu_access.py` (2.1 mV at 20 ps and 0.5 mV at the old 10 ps, on the schematic at
  fs_m55). A longer step limit over the 100 ns holds saved little, because they take few steps.
- **Read-access bench.** Its 64 cells share one bit-line pair, and the kit's default sparse
  solver spent 23 s of 40 s factoring at ss_m55. KLU factors it in 0.4 s. The waveform that
  `hoist.post rat` reads moved by at most 1.5 uV.

The hold, RSNM, WWTV and WAT decks hold one or two cells, and KLU saved them at most a tenth, so
they were left on the default solver with their figures unchanged.

## Where the pattern's time goes

The pattern deck was left as it is. On the extracted array at ss_m55 on one core it took 97.6 s
and 3529 steps, 85 % of it loading the PSP models, in a run of 2026-12-25 of the deck at commit
8c8e8e4 with `rusage` and the step times saved. Its 32 read cycles took 2138 steps (67 a cycle) and
its 16 write cycles 1193 (75 a cycle), because every input edge is a breakpoint and ngspice restarts
at a tenth of the gap after each one. The 45 ns of holds, strikes and 20 ns recoveries took only
197 steps, 5.6 % of the run, so a longer step there saves nothing. Fewer steps would need fewer
edges, which would change the bench.

The swapped_column fault now runs the 5 ns short column read at the five corners, about 14 s a
corner on one core, in place of the pattern. The array's fault step took 60 s in a whole run of
`signoff run signoff/sram8x8.toml` on 2 cores on 2026-12-25, against 579 s in the CI of record of
commit e7e41ff, and the spec step took 320 s with the short column read beside the pattern.

## Short form and unit tests

The search's short form runs one generation of its four seeded members. It still goes once through
screening, the strike benches on extracted netlists, verification at tt_27 and sf_125, the choice
and the write into a copy of the schematic, and its strike benches run the faster decks above. The
loop over later generations is held by the unit tests of `tests/test_search.py` on stand-in
benches, at two and three generations.

UNIT_SECTION

## Views and datasheets

The LEF, model and datasheet steps added little: 4 s for the package step, the LEF abstracts in the
build step, about 30 s of new unit tests, WAT at nine corners in the bitcell's sign-off, the model
fault beside the layout fault in the array's, and 1 s for `make check-datasheets`. Two clean clones
were run on 2 cores the same evening:

| step | commit b505ab4, other jobs on the machine | commit 357bb95, machine otherwise idle |
|---|---|---|
| install | 50 s | 55 s |
| search short form | 718 s | 578 s |
| unit tests | 429 s | 335 s |
| rhsp16t sign-off | 1047 s | 862 s |
| sense_amp sign-off | 183 s | 172 s |
| sram8x8 sign-off | 1257 s | 1524 s |
| datasheets | 1 s | 1 s |
| total | 3691 s | 3535 s |

The first run shared the machine with unit tests and deck timings on other cores, so its times are
not a measure of the code. In the second, the array's DRC took 228 s against 17 s at commit 85408a3
and its faults 894 s against 711 s, while the unchanged short form took 578 s against 468 s at
commit 812d228. The machine was therefore about a fifth slower than on the earlier runs. A clean
clone of commit 812d228 took 3400 s here, where the CI of record took 2437 s on commit 85408a3,
whose code is the same.

## Speed of the machine

The same checks on a clean clone of commit 812d228, whose code is that of 2eeffbc, took 3400 s (56.7
min) later the same day, with 468 s for the short form, 371 s for the unit tests, 1005 s for the
bitcell, 184 s for the sense amplifier and 1329 s for the array. The budget therefore holds only on
a run at the machine's usual speed, and a block that adds CI time must first win time back. The
machine's speed varies from run to run by a tenth or more. The short form took 434 s and the bitcell
809 s at commit 878b693, with the same code.

## Changes that made room for the extracted array

Two measured changes made room for the pattern on the extracted array. The pattern deck solves with
KLU and allows 250 ps steps, which cut its extracted run at ss_m55 from 862 s to 208 s on one core
with the same figures (`study/array_timing.md`), so the array's step took 1105 s against 1151 s for
the schematic's ten runs at commit 878b693. The unit tests run on two workers, 299 s against 522 s
at commit 878b693, although the pattern test now runs on the extracted array.

The five pattern corners take three waves on 2 cores, and the third holds one run, so one core waits
about 190 s in each half of the array's step. Every pattern run takes about 200 s on one core, at
every corner. The after-access bench of the bitcell ran 63 s to 75 s a corner on one core at commit
878b693, 601 s in all for the nine corners.

## Sign-offs at once

Running the three sign-offs at once, so that one fills the core that another's last wave leaves
idle, was tried at commit 95b9910 and taken back. That run took 4351 s (72.5 min) in all, with
2936 s for the three sign-offs together against 2161 s one after the other in the run of 2eeffbc,
but the unchanged short form took 888 s and the unit tests 468 s in it, so the machine was running
slower by half or more and the effect of the change could not be told apart.
