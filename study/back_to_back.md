# Back-to-back reads

The array's pattern reads every row once, either eight cycles after its write or at least 20 ns
after the strikes of a hold, and never reads the same row in two cycles running. This study reads
one row in consecutive 1 ns cycles and measures how much of the split at sense enable is left.

## The case

The deck is built with the `Schedule` of the pattern generator, so the cycle, the precharge and
select pulses and the 170 ps sense-enable delay are those of the pattern. For each of row 7 (the
farthest from the sense amplifiers) and row 0 (the nearest), it writes the checkerboard word, waits
20 ns with precharge on, reads the row 6 times back to back, and then does the same with the inverse
word. Every column is therefore read at both values in both rows, 24 reads and 192 bits in all.

A second case, "no hold", leaves out the 20 ns wait, so the first read comes in the cycle after the
write.

The reads are measured by the pattern's own post-processing (`hoist.pattern`), so a bit is wrong
under the same rule as in the pattern, and the split of each column is taken where SAE crosses
VDD/2. The deck also saves PCB and the S0 and S1 nodes of every cell in rows 0 and 7 in a second
data file, which gives the levels before each read.

## Running the study

The study runs one `signoff sim` per corner on the array that signoff extracts from
`build/gds/sram8x8.gds`, at the five corners of the pattern row. Its configuration includes the
array's sign-off configuration and adds one bench for each case, whose deck the script writes in
`build/study/back_to_back/` before the runs. Run it from the repository root:

```
PYTHONPATH=. taskset -c 2,3,4 .venv/bin/python study/back_to_back.py --jobs 3
PYTHONPATH=. taskset -c 2,3,4 .venv/bin/python study/back_to_back.py --jobs 3 --no-hold
```

| option | use |
|---|---|
| `--jobs N` | signoff sims at once, each on one core (default 3) |
| `--no-hold` | run the case without the wait between write and reads |
| `--corners LIST` | some of the pattern corners, with commas between them |
| `--deck` | write both decks and run nothing |
| `--table [SUMMARY]` | print the tables from a summary, and run nothing |

The script prints each run as it ends and then the tables below. You can print them again from a
summary with `--table`, adding `--no-hold` for the second case.

Each run keeps its signoff folder in `build/study/back_to_back/runs/BENCH/CORNER/`, with one line
a read in `back_to_back_reads.txt` and one record a read in `back_to_back_reads.json`. The summary
of the case is written to `build/study/back_to_back/BENCH.json`. The script exits 1 when a run
fails or its data cannot be read.

## Results

These runs used the generator's earlier timing, a 1 ns cycle with 170 ps of sense-enable delay
and 0.55 ns of sense enable. The generator has since moved to a 1.4 ns cycle, 270 ps and 0.85 ns
(`study/array_timing.md`), and the study has not been run again at that timing, so the figures
below describe the earlier cycle.

The tables come from runs of 2026-12-25 at commit 446e605 with the pattern generator that commit
8c8e8e4 holds, on the extracted array, with both commands above on cores 2, 3 and 4 of an 8-core
machine. The case with the wait took 123 s (303 CPU s), and the case without it 119 s (294 CPU s).
The layout was the `build/gds/sram8x8.gds` written at 03:38 UTC that day, before the runs, and
its SHA-256 began 3f62dbf55ef8 after them.

"First read" is the least split over the four first reads, and "least later read" the least over
reads 2 to 6, with the read and the row and word that give it. Splits are taken towards the stored
value, over all eight columns.

| corner | first read (mV) | least later read (mV) | at read | row, word | least (mV) | wrong bits |
|---|---|---|---|---|---|---|
| tt_27 | 197.4 | 181.3 | 2 of 6 | 0, inverse | 181.3 | 0 |
| ss_m55 | 140.0 | 121.2 | 6 of 6 | 7, checkerboard | 121.2 | 0 |
| ff_125 | 253.0 | 241.3 | 2 of 6 | 0, inverse | 241.3 | 0 |
| sf_125 | 200.8 | 190.2 | 2 of 6 | 0, inverse | 190.2 | 0 |
| fs_m55 | 189.1 | 176.2 | 2 of 6 | 7, checkerboard | 176.2 | 0 |

The split drops on the second read and stays there. At ss_m55 reads 2 to 6 lie between 121.5 and
121.2 mV, so the read that the table names is a matter of tenths of a millivolt. The loss against
the first read is 13.4 % at ss_m55, 8.2 % at tt_27, 6.8 % at fs_m55, 5.3 % at sf_125 and 4.6 % at
ff_125.

Without the wait, the row is read in the cycle after its write:

| corner | first read (mV) | least later read (mV) | at read | row, word | least (mV) | wrong bits |
|---|---|---|---|---|---|---|
| tt_27 | 180.7 | 181.4 | 2 of 6 | 7, checkerboard | 180.7 | 0 |
| ss_m55 | 107.4 | 95.9 | 2 of 6 | 7, checkerboard | 95.9 | 0 |
| ff_125 | 239.9 | 240.5 | 2 of 6 | 0, inverse | 239.9 | 0 |
| sf_125 | 186.5 | 188.5 | 2 of 6 | 0, inverse | 186.5 | 0 |
| fs_m55 | 177.3 | 174.9 | 2 of 6 | 7, checkerboard | 174.9 | 0 |

The least split of either case is 95.9 mV, at ss_m55 on the second read after the write. No read
at any corner falls below the 50 mV of the array's least-split rule, and every bit is read right.

Each deck also measures, with ngspice `meas` on the raw points, the split of column 0 at sense
enable on the last read of the inverse word in row 7. In the runs with the wait it agrees with the
post script on the linearized data to the 0.1 mV that the read list prints: 196.52 against 196.5
mV at tt_27, 136.81 against 136.8 mV at ss_m55, 259.38 against 259.4 mV at ff_125, 205.37
against 205.4 mV at sf_125 and 192.02 against 192.0 mV at fs_m55.

## Cause

A read of 0 pulls BL through P8 towards S1, and a read of 1 pulls BLB through P1 towards S0. That
low storage node is held down only through the PMOS of its read stack (P7 for S1, P3 for S0), which
passes a low level poorly. The node therefore sits a few hundred millivolts above ground, and a read
charges it from the bit line. After the word line closes, it discharges through the same PMOS, which
is too slow to bring it back within the 1 ns cycle. The next read starts with the node higher, takes
less charge from the bit line, and leaves less split.

The levels below come from the same runs, for the cell that gives the least split at each place in
the run of reads. The bit lines are taken as PCB starts to rise, and are within 0.1 mV of VDD before
every read at every corner.

| corner | figure | read 1 | read 2 | read 3 | read 6 |
|---|---|---|---|---|---|
| ss_m55 | least split (mV) | 140.0 | 121.5 | 121.4 | 121.2 |
| ss_m55 | low storage node at select (mV) | 519.5 | 610.6 | 610.1 | 610.1 |
| ss_m55 | low storage node, highest by sense enable (mV) | 957.5 | 970.7 | 970.9 | 970.9 |
| ss_m55 | pulled bit line at select, from VDD (mV) | 58.6 | 60.1 | 60.1 | 60.1 |
| tt_27 | least split (mV) | 197.4 | 181.3 | 182.4 | 182.4 |
| tt_27 | low storage node at select (mV) | 383.9 | 517.1 | 516.9 | 516.9 |
| ff_125 | least split (mV) | 253.0 | 241.3 | 241.3 | 241.4 |
| ff_125 | low storage node at select (mV) | 242.9 | 395.6 | 395.4 | 395.4 |

At ss_m55 the low storage node starts the second read 91 mV higher than the first (610.6 against
519.5 mV), and the split is 18.5 mV smaller. The node comes back to the same level after every read,
so the loss appears once and does not grow over later reads. The other corners show the same step
(for example 383.9 to 517.1 mV at tt_27, with 16.1 mV less split).

The bit lines are not the cause. Precharge brings both back to VDD between reads, and the pulled
line starts the second read 1.5 mV higher than the first, which would add to the split. The PCB
edge couples the lines about 60 mV above VDD by the time the row is selected (58.6 to 61.2 mV for
the pulled line at every corner), on every read alike.

Without the wait, the first read starts from 654.7 mV at ss_m55, with the node still falling after
the write, and the second from 684.7 mV, which gives the 95.9 mV split. By the sixth read the node
starts at 606.9 mV, about the level of the case with the wait, but the split is 111.6 mV against
121.2 mV. The rest of the loss is therefore not in S0 or S1, and the study saves no other cell
node, so it is not measured here. A likely source is the cell still settling after its write.
