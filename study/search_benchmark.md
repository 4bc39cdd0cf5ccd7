# Sizing search against random draws

The NSGA-II search of the bitcell is compared here with random sampling at the same budget and
seed, to show what the genetic operators add over drawing the same number of points. Both runs
start from the same first generation, the paper's widths and 15 members drawn log-uniformly
between half and twice them. The random run then draws every later generation from the same
range, and it is screened in the same way but never verified. `study/search_benchmark.py` ran the
random run and printed the table below on 2026-12-23. The NSGA-II run is nsga2-seed1-p16-g12,
the run of `sizing/rhsp16t.toml`.

Each front is judged again from the run record at the first screening set (RSNM at sf_125 and
ss_m55, WWTV at all nine corners, hold power at tt_27, the 100 fC strike at tt_27, ss_m55 and
ff_125), so that both use the same constraints. The hypervolume is pymoo's indicator over the
feasible points, with every objective made a least value (RSNM and WWTV negated) and the reference
point at RSNM 165 mV, WWTV 275 mV, hold power 0.9 nW and an area of 60 um2.

| method | run | evaluations | feasible | hypervolume (mV2 nW um2) | bench runs | CPU s | wall s | CPU / wall |
|---|---|---|---|---|---|---|---|---|
| NSGA-II | nsga2-seed1-p16-g12 | 192 | 166 | 48256 | 9492 | 11309 | 1929 | 5.86 |
| random | random-seed1-p16-g12 | 192 | 62 | 31845 | 2640 | 3336 | 582 | 5.73 |

NSGA-II reaches a hypervolume 1.515 times that of random sampling at 192 evaluations each. It
also keeps most of its points feasible (166 of 192 against 62). Of the 176 random draws after the
first generation, 55 were feasible, 88 missed the 165 mV RSNM guard and 67 the 0.9 nW hold guard
(some missed both), and none failed a run.

A bench run is one entry of the record, so a critical-charge bisection at one corner counts once
although it strikes two or more times. The CPU time is the sum over every ngspice process. Both
runs used 6 jobs on this 8-core machine, one ngspice thread each, and kept 5.7 to 5.9 of the 6 jobs
busy. The remainder is the Python side (drawing, measures, pymoo) and the wait for the last run of
each batch. The NSGA-II run counts its verification too: of its 9492 bench runs, 2880 screened its
192 points and the rest verified 116 front points at nine corners with 40 samples. The first
generation was shared through the record, so the random run ran only its 176 new points.

To repeat the comparison, run the full search first and then:

    .venv/bin/python study/search_benchmark.py --jobs 6
