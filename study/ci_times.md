# CI run time

`.ci/run` must finish within 60 minutes, and the plan keeps 10 minutes of margin under that. The
machine's speed varies by a factor of up to 1.7 between runs of the same commit (3466 s and 2066 s
for commit e7e41ff), so a budget is held as a ratio against a reference run made in the same
session on the same machine. The present CI must take at most 0.55 of the time of commit e7e41ff,
which leaves room for the tiled array with replica timing.

## Ratio against e7e41ff

The CI of commit c7ec0b8 took 841 s against 1757 s for commit e7e41ff, 0.479 of its time, within the 0.55
that leaves room for the tiled array. Both runs were clean clones run with `HOME=$(mktemp -d)
taskset -c 0,1 bash .ci/run`, one after the other on 2026-12-25 with nothing else running on the
8-core machine: commit e7e41ff from 04:43:49 to 05:13:06 UTC, then commit c7ec0b8 from 05:13:06 to
05:27:07 UTC. Both passed.

The lock that `signoff run` compares has gained the short column read rows and the 8x16 limits
since e7e41ff, so a clean clone of e7e41ff now fails its `lock` check and stops after the bitcell.
Its clone was therefore placed in a folder of its own, whose `../shared/lock` holds the three
limits files of e7e41ff itself and the present locked pending list. There `signoff lock` passes as
it did at that commit, and nothing of the commit was changed.

| step | e7e41ff | c7ec0b8 | ratio |
|---|---|---|---|
| tools | 0 s | 0 s | |
| packages (`iverilog`, already installed) | 2 s | 2 s | |
| install | 20 s | 22 s | |
| build (netlists, layouts, LEF abstracts) | 2 s | 2 s | |
| search short form | 213 s | 72 s | 0.34 |
| model check and unit tests on two workers | 160 s | 118 s | 0.74 |
| rhsp16t sign-off | 453 s | 222 s | 0.49 |
| sense_amp sign-off | 76 s | 68 s | 0.89 |
| sram8x8 sign-off | 831 s | 335 s | 0.40 |
| datasheets (`make check-datasheets`) | 0 s | 0 s | |
| total | 1757 s (29.3 min) | 841 s (14.0 min) | 0.479 |

The model check, unit tests and the three sign-offs are the one `test` step of `.ci/run` (1520 s
and 743 s). The split comes from the times that `make test` prints for the unit tests and for each
`signoff run`. The array's sign-off spent 302 s and 277 s on its specification rows and 529 s and
58 s on its faults. Its DRC took 111 s and 105 s in these clean clones, against 9 s to 12 s in a
working tree where it had run before, which was seen and not looked into.

On the slower day, when e7e41ff took 3466 s, the CI of c7ec0b8 would have taken about 0.479 x
3466 s = 1660 s (27.7 min), which left about 22 minutes under the plan's 50 for the tiled array's
18. The next section gives the ratio after the array's timing change.

## After the array's timing over the supply range

The array's read cycle grew from 1 ns to 1.4 ns, with 270 ps of sense-enable delay and 0.85 ns of
sense enable (`study/crossings_sram8x8.md`). The CI of commit 08f898a was measured against
e7e41ff again on 2026-12-25. Both clean clones ran with `HOME=$(mktemp -d) bash .ci/run` at the
same time, from 07:38 UTC, commit 08f898a with `taskset -c 0,1` until 07:54:47 and e7e41ff with
`taskset -c 2,3` until 08:08:27, with nothing else running on the 8-core machine. The e7e41ff
clone was placed as described above. Both passed.

| step | e7e41ff | 08f898a | ratio |
|---|---|---|---|
| tools | 0 s | 0 s | |
| packages (`iverilog`, already installed) | 2 s | 1 s | |
| install | 20 s | 21 s | |
| build (netlists, layouts, LEF abstracts) | 2 s | 1 s | |
| search short form | 262 s | 79 s | 0.30 |
| model check and unit tests on two workers | 180 s | 117 s | 0.65 |
| rhsp16t sign-off | 492 s | 271 s | 0.55 |
| sense_amp sign-off | 83 s | 86 s | 1.04 |
| sram8x8 sign-off | 762 s | 408 s | 0.54 |
| datasheets (`make check-datasheets`) | 0 s | 1 s | |
| total | 1804 s (30.1 min) | 985 s (16.4 min) | 0.546 |

The ratio is 0.546, within the 0.55 but with little room left. The array's sign-off spent 340 s
on its specification rows and 67 s on its faults, against 277 s and 58 s at c7ec0b8, because the
pattern's simulated time grew from 93 ns to 114.2 ns. The bitcell's sign-off, which did not change
between the two measurements, went from 0.49 to 0.55 of its e7e41ff time, so running the two
clones side by side has moved the ratios by several hundredths, and part of the rise from 0.479
is that and not the array. On the slower day the CI of 08f898a would take about 0.546 x 3466 s =
1892 s (31.5 min), which leaves about 18.5 minutes under the plan's 50 for the tiled array's 18.

## After the strike-during-read bench

The cell's sign-off gained the strike-during-read bench, nine runs of 8 cases on the extracted cell.
Its nine runs took 17.9 s of CPU time on the extracted cell (2.7 s at most a run), against 149.8 s for
the after-access bench in the same measurement, so on 2 cores it adds about 9 s, or 0.005 of the
e7e41ff run. The CI of commit c637517 was measured against e7e41ff on 2026-12-25. Both clean clones
ran with `HOME=$(mktemp -d) bash .ci/run` from 19:40:58 UTC, commit c637517 with `taskset -c 0,1`
until 19:57:35 and e7e41ff with `taskset -c 2,3` until 20:12:01, with nothing else running on the
8-core machine. The e7e41ff clone was placed as described above. Both passed.

| step | e7e41ff | c637517 | ratio |
|---|---|---|---|
| tools | 0 s | 0 s | |
| packages (`iverilog`, already installed) | 1 s | 1 s | |
| install | 21 s | 21 s | |
| build (netlists, layouts, LEF abstracts) | 1 s | 1 s | |
| search short form | 283 s | 78 s | 0.28 |
| model check and unit tests on two workers | 178 s | 126 s | 0.71 |
| rhsp16t sign-off | 477 s | 294 s | 0.62 |
| sense_amp sign-off | 90 s | 86 s | 0.96 |
| sram8x8 sign-off | 812 s | 388 s | 0.48 |
| datasheets (`make check-datasheets`) | 0 s | 1 s | |
| total | 1863 s (31.1 min) | 997 s (16.6 min) | 0.535 |

The ratio is lower than the 0.546 of commit 08f898a although the cell's sign-off gained a bench,
because e7e41ff ran slower in this session, mostly in its short form (283 s against 262 s in the
run of 08f898a). The cell's sign-off rose from 271 s to 294 s, of which the new bench accounts for
about 9 s, so the ratio moves by about 0.01 from one side-by-side run to the next.

## Strike and read-access benches

Three decks of the bitcell carried most of its sign-off time and most of the search's short form:
the strike bench, the after-access bench and the read-access bench. Each was changed so that it
takes fewer steps or cheaper ones, with the same figures within the tolerance given below. The old
and new decks were run side by side with `signoff sim signoff/rhsp16t.toml BENCH --corner C -j 1
--samples 0` on 2026-12-25, the old ones on a clean clone of commit 446e605 on core 0 and the new
ones, as committed in ca6bc1b, on the working tree on core 1 (the three strike runs on cores 0, 1
and 4 at once). CPU is the user time of the whole `signoff sim` call.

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

The ten slowest unit tests, from the CI run of c7ec0b8 above (`make unit` prints them) and from a
run of the unit tests of e7e41ff alone on the same two cores after its CI run:

| test | e7e41ff | c7ec0b8 |
|---|---|---|
| `test_pattern.py::test_split_and_delay_against_meas_on_the_same_run` | 94.2 s | 12.7 s |
| `test_seu.py::test_pair_bisection_meets_sweep` | 35.5 s | 25.0 s |
| `test_seu_access.py::test_schematic_at_fs_m55_counts_its_known_upsets` | 13.6 s | 8.8 s |
| `test_layout_lengths.py::test_mixed_lengths_extract_at_their_length` | 13.1 s | 9.3 s |
| `test_layout_lengths.py::test_range_corner_is_drc_clean[narrow-short]` | 12.3 s | 9.6 s |
| `test_layout_lengths.py::test_range_corner_is_drc_clean[wide-long]` | 10.3 s | 8.6 s |
| `test_layout_lengths.py::test_range_corner_is_drc_clean[wide-short]` | 9.9 s | 9.4 s |
| `test_layout_lengths.py::test_range_corner_is_drc_clean[narrow-long]` | 9.5 s | 9.2 s |
| `test_sense_amp.py::test_offset_agrees_with_stepped_split` | 9.2 s | 8.8 s |
| `test_access.py::test_rat_meets_hand_estimate` | 7.7 s | under 8.3 s |
| `test_eqm.py::test_command_prints_metric_of_its_figures` | under 7.7 s | 8.3 s |

The second method for the array's split and delay now runs the short column read on the extracted
array in place of the pattern. It compares the same measure with an ngspice `meas` on the read of
the inverse word, column 0 of row 7, within 2 mV and 2 ps, which still separates a factor of 2 or
a swapped edge. The strike tests run the faster strike deck. The signoff call of
`tests/test_layout_lengths.py` no longer carries a limit in seconds, and the Icarus runs of
`tests/test_model.py` neither, because each testbench ends on its own `$finish`.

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
