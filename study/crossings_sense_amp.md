# Supply crossings of the sense amplifier

The sense amplifier's rows are held at the corners' 1.2 V: the offset at tt_27, the resolve row and
the sense-delay stretch row at all nine corners. The specification covers 1.08 V to 1.32 V. This
study runs both benches on the extracted amplifier at both supply ends and at the four passive
crossings, with the project's own benches and rows, and judges every row at every point it runs.

## Running the study

Build the amplifier and run the study from the repository root:

```
make venv netlist layout
study/crossings.py sense_amp --jobs 4
```

The script is the one described in `study/crossings.md`, with the block given first. It writes
its summary to `build/study/crossings/sense_amp/summary.json`, and `study/crossings.py sense_amp
--table` prints the tables below from it.

| bench | rows judged | corners | supplies (V) |
|---|---|---|---|
| offset (40 mismatch samples with bisection, 3 sigma band) | sa_offset | tt_27, ss_m55, ff_125, sf_125, fs_m55 and four passive | 1.08, 1.32 (passive also 1.2) |
| resolve (50 mV split of each sign) | sa_resolve, sense_delay (stretch) | nine and four passive | 1.08, 1.32 (passive also 1.2) |

The offset row names no corner, so `signoff run` holds it at tt_27 alone. The study judges it at
every corner where the offset bench runs, because the offset grows with the input level and the
temperature.

The passive crossings are added by `study/crossings/sense_amp_passive.toml`. The amplifier holds
no kit resistor or MIM capacitor, and the extracted wiring capacitance is fixed in the netlist, so
these corners repeat the figures of their ss and ff partners, as they do for the cell.

## Results on the extracted amplifier

The tables were printed by `study/crossings.py sense_amp --table` from the run of 2026-12-25,
`taskset -c 0-3 .venv/bin/python study/crossings.py sense_amp --jobs 4`, on the tree of commit
3e1b458 with this study's changes to `study/crossings.py` (the amplifier, its benches and its
rows unchanged), layout sha256 cec005381ffa. The run made 52 sims in 992 s of wall time and 1936 s
of CPU time on four cores of an 8-core machine, while the array's runs used the other four.

| corner | supply (V) | mean (mV) | sigma (mV) | mean - 3 sigma (mV) | mean + 3 sigma (mV) | row |
|---|---|---|---|---|---|---|
| tt_27 | 1.08 | 0.6 | 12.63 | -37.3 | 38.5 | met |
| tt_27 | 1.32 | 1.2 | 13.70 | -40.0 | 42.3 | met |
| ss_m55 | 1.08 | 0.4 | 12.25 | -36.4 | 37.1 | met |
| ss_m55 | 1.32 | 0.8 | 12.81 | -37.6 | 39.2 | met |
| ff_125 | 1.08 | 0.6 | 14.59 | -43.2 | 44.4 | met |
| ff_125 | 1.32 | 1.2 | 17.45 | -51.2 | 53.5 | missed |
| sf_125 | 1.08 | 0.5 | 13.26 | -39.3 | 40.3 | met |
| sf_125 | 1.32 | 1.1 | 15.15 | -44.4 | 46.5 | met |
| fs_m55 | 1.08 | 0.6 | 12.31 | -36.4 | 37.5 | met |
| fs_m55 | 1.32 | 1.1 | 12.99 | -37.9 | 40.0 | met |
| ss_m55_bcs | 1.08 | 0.4 | 12.25 | -36.4 | 37.1 | met |
| ss_m55_bcs | 1.2 | 0.6 | 12.50 | -36.9 | 38.1 | met |
| ss_m55_bcs | 1.32 | 0.8 | 12.81 | -37.6 | 39.2 | met |
| ss_125_bcs | 1.08 | 0.6 | 12.93 | -38.2 | 39.4 | met |
| ss_125_bcs | 1.2 | 0.9 | 13.55 | -39.8 | 41.5 | met |
| ss_125_bcs | 1.32 | 1.2 | 14.39 | -41.9 | 44.4 | met |
| ff_m55_wcs | 1.08 | 0.5 | 12.40 | -36.7 | 37.7 | met |
| ff_m55_wcs | 1.2 | 0.8 | 12.76 | -37.5 | 39.0 | met |
| ff_m55_wcs | 1.32 | 1.0 | 13.20 | -38.6 | 40.6 | met |
| ff_125_wcs | 1.08 | 0.6 | 14.59 | -43.2 | 44.4 | met |
| ff_125_wcs | 1.2 | 0.9 | 15.92 | -46.9 | 48.6 | met |
| ff_125_wcs | 1.32 | 1.2 | 17.45 | -51.2 | 53.5 | missed |

| corner | correct at 1.08 V | correct at 1.32 V | sense delay at 1.08 V (ps) | sense delay at 1.32 V (ps) |
|---|---|---|---|---|
| tt_27 | 1 | 1 | 225.9 | 156.9 |
| ss_m55 | 1 | 1 | 272.8 | 171.3 |
| ss_125 | 1 | 1 | 306.5 | 215.5 |
| ff_m55 | 1 | 1 | 177.0 | 123.0 |
| ff_125 | 1 | 1 | 209.3 | 161.8 |
| sf_m55 | 1 | 1 | 244.6 | 157.4 |
| sf_125 | 1 | 1 | 278.8 | 202.9 |
| fs_m55 | 1 | 1 | 197.1 | 132.7 |
| fs_125 | 1 | 1 | 224.5 | 167.7 |

| corner | supply (V) | correct | sense delay (ps) |
|---|---|---|---|
| ss_m55_bcs | 1.08 | 1 | 272.8 |
| ss_m55_bcs | 1.2 | 1 | 209.5 |
| ss_m55_bcs | 1.32 | 1 | 171.3 |
| ss_125_bcs | 1.08 | 1 | 306.5 |
| ss_125_bcs | 1.2 | 1 | 251.6 |
| ss_125_bcs | 1.32 | 1 | 215.5 |
| ff_m55_wcs | 1.08 | 1 | 177.0 |
| ff_m55_wcs | 1.2 | 1 | 144.3 |
| ff_m55_wcs | 1.32 | 1 | 123.0 |
| ff_125_wcs | 1.08 | 1 | 209.3 |
| ff_125_wcs | 1.2 | 1 | 181.4 |
| ff_125_wcs | 1.32 | 1 | 161.8 |

## Findings

The amplifier resolves a 50 mV split of either sign to the right output at every corner, both
supply ends and every passive crossing, so sa_resolve is met everywhere with SAE high for
1.45 ns.

The offset misses its 50 mV bound at ff_125 and 1.32 V, where the 3 sigma band reaches 53.5 mV
(sigma 17.45 mV). The sigma grows with the supply and the temperature at ff_125 (14.59 mV at
1.08 V, 15.92 mV at 1.2 V, 17.45 mV at 1.32 V), while the mean stays near 1 mV. At 1.2 V the same
corner gives 48.6 mV, inside the bound but with 1.4 mV to spare, and no locked row holds it there
because sa_offset is signed at tt_27 alone. Every other point is at most 46.5 mV (sf_125 and
1.32 V). Mending the miss needs a larger input pair, which means a new search, layout and sign-off
of the amplifier and a new column pitch check in the array, so it is listed in `signoff/pending`
under study:crossings:sense_amp with this figure. In the array, the least split at sense enable at
ff_125 and 1.32 V is far above the offset (`study/crossings_sram8x8.md`).

The sense-delay stretch row (200 ps) is missed at 15 points. It was already missed at 1.2 V at
ss_125 (251.6 ps). At 1.08 V only ff_m55 (177.0 ps) and fs_m55 (197.1 ps) stay within it, and the
slowest point is ss_125 at 306.5 ps. At 1.32 V it is missed at ss_125 (215.5 ps) and sf_125
(202.9 ps). The row is a stretch row and gates nothing.

The delay runs from SAE at VDD/2 to the falling output at VDD/2. It does not show how long the
high output takes to come back above 0.9 VDD after the common discharge at the start of
evaluation, which sets how long SAE must stay high. In the array that settling took up to 730 ps
at 1.08 V, more than the 0.55 ns of sense enable that the pattern had, and the array's timing was
taken again from it (`study/crossings_sram8x8.md`). The resolve bench's longer sense enable does
not cut its own decisions short.

The array holds SAE high for 0.85 ns, and within that time a 50 mV split does not always reach
full swing. A scratch run of 2026-12-25 shows this. It took the resolve deck of the sign-off run at
823b948 on the extracted amplifier and changed only the SAE source to
`pwl(0 0 0.975n 0 1.025n {vdd} 1.825n {vdd} 1.875n 0 3.475n 0 3.525n {vdd} 4.325n {vdd} 4.375n 0)`,
so that SAE is above VDD/2 for 0.85 ns in each decision. It ran at the nine corners and at 1.08 V,
1.2 V and 1.32 V, and each run was judged by the measure of `hoist.post resolve`. Its delays equal
those of the table above and, at 1.2 V, those of the sign-off run. Every decision had the right
sign, and the lower output ended at most 0.036 VDD, but the higher output stayed below 0.9 VDD at
three points:

| corner | supply (V) | higher output at the end of SAE, positive split (VDD) | higher output at the end of SAE, negative split (VDD) |
|---|---|---|---|
| ss_125 | 1.08 | 0.784 | 0.802 |
| ss_125 | 1.2 | 0.880 | 0.890 |
| fs_125 | 1.08 | 0.850 | 0.862 |

The array reads right because it gives the amplifier a larger split at sense enable. Its least
split there is 76.8 mV, on the short column read at ss_m55 and 1.08 V (`study/crossings_sram8x8.md`).

## Cost

The offset bench took 71 to 108 s a run (22 runs, 1868 s in all), each using two cores part of
the time because signoff runs two samples side by side, and the resolve bench 2.3 to 3.3 s a run
(30 runs, 83 s in all). A supply row that held the offset at ff_125 and 1.32 V would add one
Monte Carlo run, about 90 s of CPU time, to the amplifier's sign-off. It is not added, because
the row would stand unmet in `signoff/pending` until the amplifier is sized again, and the lock
holds the amplifier's rows.
