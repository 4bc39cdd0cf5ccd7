# Back-to-back reads

The array's pattern reads every row once, either eight cycles after its write or at least 20 ns
after the strikes of a hold, and never reads the same row in two cycles running. This study reads
one row in consecutive 1.4 ns cycles and measures how much of the split at sense enable is left.

## The case

The deck is built with the `Schedule` of the pattern generator, so the cycle, the precharge and
select pulses, the 270 ps sense-enable delay and the 0.85 ns of sense enable are those of the pattern. For each of row 7 (the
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

The tables were printed by the study's script from runs of 2026-12-25 at commit 03f7ece, with the
1.4 ns cycle, on the extracted array, layout sha256 bc4d035c1c1e. Both commands above ran at the
same time, the case with the wait with `taskset -c 0-3` and `--jobs 4` (133 s, 339 CPU s), the
case without it on cores 4 to 7 (121 s, 310 CPU s).

"First read" is the least split over the four first reads, and "least later read" the least over
reads 2 to 6, with the read and the row and word that give it. Splits are taken towards the stored
value, over all eight columns.

| corner | first read (mV) | least later read (mV) | at read | row, word | least (mV) | wrong bits |
|---|---|---|---|---|---|---|
| tt_27 | 288.2 | 281.5 | 2 of 6 | 7, checkerboard | 281.5 | 0 |
| ss_m55 | 221.1 | 208.0 | 3 of 6 | 7, checkerboard | 208.0 | 0 |
| ff_125 | 354.0 | 347.4 | 3 of 6 | 0, inverse | 347.4 | 0 |
| sf_125 | 302.7 | 296.8 | 2 of 6 | 0, inverse | 296.8 | 0 |
| fs_m55 | 273.4 | 266.2 | 2 of 6 | 7, checkerboard | 266.2 | 0 |

The split drops on the second read and stays there. At ss_m55 reads 2 to 6 lie between 208.5 and
208.0 mV, so the read that the table names is a matter of tenths of a millivolt. The loss against
the first read is 5.9 % at ss_m55, 2.6 % at fs_m55, 2.3 % at tt_27, 2.0 % at sf_125 and 1.9 % at
ff_125.

Without the wait, the row is read in the cycle after its write:

| corner | first read (mV) | least later read (mV) | at read | row, word | least (mV) | wrong bits |
|---|---|---|---|---|---|---|
| tt_27 | 276.8 | 279.2 | 2 of 6 | 7, checkerboard | 276.8 | 0 |
| ss_m55 | 161.4 | 165.9 | 2 of 6 | 7, checkerboard | 161.4 | 0 |
| ff_125 | 346.6 | 346.6 | 2 of 6 | 0, inverse | 346.6 | 0 |
| sf_125 | 289.6 | 293.7 | 2 of 6 | 0, inverse | 289.6 | 0 |
| fs_m55 | 264.1 | 264.6 | 2 of 6 | 7, checkerboard | 264.1 | 0 |

The least split of either case is 161.4 mV, at ss_m55 on the first read after the write. No read
at any corner falls below the 50 mV of the array's least-split rule, and every bit is read right.

Each deck also measures, with ngspice `meas` on the raw points, the split of column 0 at sense
enable on the last read of the inverse word in row 7. In the runs with the wait it agrees with the
post script on the linearized data to the 0.1 mV that the read list prints: 298.02 against 298.0
mV at tt_27, 223.51 against 223.5 mV at ss_m55, 365.68 against 365.7 mV at ff_125, 314.40
against 314.4 mV at sf_125 and 281.87 against 281.9 mV at fs_m55.

With the earlier 1 ns cycle and 170 ps delay (runs of 2026-12-25 at commit 446e605), the least
split was 121.2 mV with the wait and 95.9 mV without it, both at ss_m55, and the loss on the
second read was 13.4 % at ss_m55.

## Cause

A read of 0 pulls BL through P8 towards S1, and a read of 1 pulls BLB through P1 towards S0. That
low storage node is held down only through the PMOS of its read stack (P7 for S1, P3 for S0), which
passes a low level poorly. The node therefore sits a few hundred millivolts above ground, and a read
charges it from the bit line. After the word line closes, it discharges through the same PMOS, which
is too slow to bring it back within the cycle. The next read starts with the node higher, takes
less charge from the bit line, and leaves less split.

The levels below come from the runs with the wait, for the cell that gives the least split at each
place in the run of reads. The bit lines are taken as PCB starts to rise, and are within 0.1 mV of
VDD before every read at every corner.

| corner | figure | read 1 | read 2 | read 3 | read 6 |
|---|---|---|---|---|---|
| ss_m55 | least split (mV) | 221.1 | 208.5 | 208.0 | 208.1 |
| ss_m55 | low storage node at select (mV) | 519.0 | 602.4 | 601.8 | 601.8 |
| ss_m55 | low storage node, highest by sense enable (mV) | 981.8 | 970.6 | 977.7 | 977.8 |
| ss_m55 | pulled bit line at select, from VDD (mV) | 58.6 | 59.6 | 59.6 | 59.6 |
| tt_27 | least split (mV) | 288.2 | 281.5 | 281.5 | 281.6 |
| tt_27 | low storage node at select (mV) | 383.2 | 501.0 | 500.5 | 500.5 |
| ff_125 | least split (mV) | 354.0 | 347.5 | 347.4 | 347.4 |
| ff_125 | low storage node at select (mV) | 242.4 | 375.9 | 375.7 | 375.7 |

At ss_m55 the low storage node starts the second read 83 mV higher than the first (602.4 against
519.0 mV), and the split is 12.6 mV smaller. The node comes back to the same level after every
read, so the loss appears once and does not grow over later reads. The other corners show the same
step (for example 383.2 to 501.0 mV at tt_27, with 6.7 mV less split). The longer cycle leaves the
node at nearly the same level as the 1 ns cycle did (610.6 mV at ss_m55), but the later sense
enable lets the split grow for 100 ps more, so the loss is a smaller share of it.

The bit lines are not the cause. Precharge brings both back to VDD between reads, and the pulled
line starts the second read 1 mV higher than the first, which would add to the split. The PCB edge
couples the lines about 60 mV above VDD by the time the row is selected (58.6 to 61.0 mV for the
pulled line at every corner), on every read alike.

Without the wait, the first read starts from 624.4 mV at ss_m55, with the node still falling after
the write, and the split is 161.4 mV. Over the next reads the node falls to 601.1 mV, the level of
the case with the wait, and the split grows to 192.7 mV by the sixth read, still 15 mV below the
case with the wait. The rest of the loss is therefore not in S0 or S1, and the study saves no
other cell node, so it is not measured here. A likely source is the cell still settling after its
write.
