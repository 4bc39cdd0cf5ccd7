# CI run time

`.ci/run` must finish within 60 minutes, and the plan keeps 10 minutes of margin under that. The
step table in the README comes from a clean clone of commit 357bb95 with an empty HOME, the run
pinned to 2 cores with `taskset -c 0,1` (run of 2026-12-24), which took 3535 s (58.9 min) in all.
This file keeps the other runs and the changes that were measured against them.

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
