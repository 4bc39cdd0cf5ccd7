# Supply crossings of the bitcell benches

The rows of the RHSP16T bitcell are held at the corners' 1.2 V, and the specification covers 1.08 V to 1.32 V. This study runs every binding bench of the cell on the extracted layout at both supply ends, at the nine corners of `signoff/rhsp16t.limits.toml` and at four passive crossings that the limits file does not hold, to find the cases that the 1.2 V rows do not see. Every figure and every verdict comes from `signoff sim`, with the project's own benches and rows.

## Running the study

Build the cell at the sizing to be judged, then run the study from the repository root:

```
make venv netlist layout
study/crossings.py rhsp16t --jobs 2
```

The same script runs the sense amplifier (`sense_amp`) and the array (`sram8x8`), whose results are in `study/crossings_sense_amp.md` and `study/crossings_sram8x8.md`. For the cell it runs one `signoff sim` for each bench, corner and supply, on the netlist that signoff extracts from `build/gds/rhsp16t.gds`, and prints one line for each as it ends, with the figure, the bound and the rows that set it. At the end it prints the lines again in order, the time taken by each bench and the number of missed rows.

| option | use |
|---|---|
| `--jobs N` | signoff sims at once (default 2) |
| `--benches LIST` | some of hold, rsnm, wwtv, seu, seu_access and rsnm_mc, with commas between them |
| `--corners LIST` | some corners, passive ones included, with commas between them |
| `--table [SUMMARY]` | print the tables of this document from a summary, and run nothing |

The script exits 1 when any run crashes, prints no figure, or sees the layout change under it. A missed row is a result, so it is printed and recorded but does not fail the study. A missed stretch row is printed as "stretch missed", apart from a missed binding row. The summary is written to `build/study/crossings/BLOCK/summary.json`, with the layout's SHA-256, the commit, the wall time and the CPU time of the sims. Each run keeps its own signoff folder in `build/study/crossings/BLOCK/runs/BENCH/CORNER_VDD/`, with signoff's output beside it in `CORNER_VDD.out`.

Every run is given its own `--out` folder. Without it, two sims of the same bench share `build/signoff/BLOCK.sim.BENCH`, and the second stops with "another run is using ...". A Monte Carlo run counts as two jobs, because signoff runs two of its samples side by side even at `-j 1`. The layout is hashed before and after every run, because `build/` is shared and a rebuild during the study would mix two sizings.

## What is run

| bench | rows | corners | supplies (V) |
|---|---|---|---|
| hold | hold_power (tt_27), hold_power_hot (stretch, the 125 C corners) | nine and four passive | 1.08, 1.32 (passive also 1.2) |
| rsnm | rsnm, rsnm_supply | nine and four passive | 1.08, 1.32 (passive also 1.2) |
| wwtv | wwtv, wwtv_supply | nine and four passive | 1.08, 1.32 (passive also 1.2) |
| seu | seu_100fc | nine and four passive | 1.08, 1.32 (passive also 1.2) |
| seu_access | seu_access, seu_access_cases | nine and four passive | 1.08, 1.32 (passive also 1.2) |
| rsnm_mc | rsnm_mc, rsnm_mc_supply (40 samples, mean minus 3 sigma) | tt_27 | 1.08, 1.32 |

A full run is 122 sims. The strike bench takes most of the time, at 35 to 50 s a run against 2 to 6 s for hold, RSNM and WWTV, and each Monte Carlo run takes about 40 s on two cores. A full run took 13 minutes at `--jobs 2` beside a six-job sizing search.

The bound printed beside a figure is that of the rows that name the corner, or name no corner. The supply is not considered, because `--at vdd` replaces each row's own supply. Hold power therefore has a bound only at tt_27 (1 nW) and, as a stretch row, at the 125 C corners (50 nW), and its other lines read "no row at this corner".

Note that a row with samples and no corners is run by signoff at the typical corner alone, so the Monte Carlo RSNM runs at tt_27 only. Its figure is signoff's own statistic, and the mean and sigma in the summary are taken from the two ends of its band. The strike bench also prints the pair critical charge (`qcrit_pair_fc`), which no row gates. It prints that figure once for each stored value, and the summary keeps both ends.

## Passive crossings

The limits file pairs slow transistors with worst-case resistors and capacitors, and fast transistors with best-case ones. The opposite pairings are added by `study/crossings/rhsp16t_passive.toml`, which includes `signoff/rhsp16t.toml` and adds four corners under new names. An included corner cannot be changed, but corners with new names add up, and `signoff validate` reads the file without error.

| corner | process | temperature (C) | res | cap |
|---|---|---|---|---|
| ss_m55_bcs | ss | -55 | bcs | bcs |
| ss_125_bcs | ss | 125 | bcs | bcs |
| ff_m55_wcs | ff | -55 | wcs | wcs |
| ff_125_wcs | ff | 125 | wcs | wcs |

These corners are run at 1.08 V, 1.2 V and 1.32 V. Note that on SG13G2 the res and cap corners select sections of the kit's resistor and MIM models (`cornerRES.lib`, `cornerCAP.lib`) alone. The bitcell holds no such device, and the wire resistance and capacitance that Magic extracts are fixed values in the netlist, so these corners can only repeat the figures of the ss and ff corners at the same temperature and supply. signoff offers no key for a wiring corner of an analog cell (`rcx` belongs to digital blocks).

## Results on the extracted cell

The tables below were printed by `study/crossings.py --table` from a full run, `study/crossings.py --jobs 4` on 2026-12-23 (before the block argument was added), on the extracted cell at the sizing of the search with lengths (`sizing/rhsp16t.toml`, run nsga2-seed1-p16-g12). The run made 122 sims in 418 s.

| corner | RSNM at 1.08 V (mV) | RSNM at 1.32 V (mV) | WWTV at 1.08 V (mV) | WWTV at 1.32 V (mV) |
|---|---|---|---|---|
| tt_27 | 241.7 | 304.7 | 496.4 | 679.0 |
| ss_m55 | 225.3 | 281.4 | 399.8 | 612.6 |
| ss_125 | 236.4 | 297.7 | 496.2 | 681.0 |
| ff_m55 | 246.8 | 310.5 | 505.3 | 680.2 |
| ff_125 | 250.8 | 300.1 | 571.3 | 744.2 |
| sf_m55 | 207.5 | 269.2 | 445.6 | 658.4 |
| sf_125 | 224.9 | 285.7 | 538.8 | 720.2 |
| fs_m55 | 257.9 | 318.6 | 444.7 | 641.4 |
| fs_125 | 265.4 | 315.6 | 533.4 | 712.2 |

| corner | hold power at 1.08 V (nW) | hold power at 1.32 V (nW) |
|---|---|---|
| tt_27 | 0.107 | 0.293 |
| ss_m55 | 0.00397 | 0.028 |
| ss_125 | 0.706 | 1.23 |
| ff_m55 | 0.0795 | 0.397 |
| ff_125 | 22.2 | 34.8 |
| sf_m55 | 0.024 | 0.136 |
| sf_125 | 7.46 | 13.2 |
| fs_m55 | 0.00619 | 0.0256 |
| fs_125 | 4.61 | 6.84 |

| corner | single Qcrit at 1.08 V (fC) | single Qcrit at 1.32 V (fC) | pair Qcrit at 1.08 V (fC) | pair Qcrit at 1.32 V (fC) |
|---|---|---|---|---|
| tt_27 | 1000 | 1000 | 8.203 | 11.33 |
| ss_m55 | 1000 | 1000 | 7.031 | 9.375 |
| ss_125 | 1000 | 1000 | 7.812 | 10.55 |
| ff_m55 | 1000 | 1000 | 8.594 | 12.5 |
| ff_125 | 1000 | 1000 | 9.375 | 12.5 |
| sf_m55 | 1000 | 1000 | 6.25 | 8.594 |
| sf_125 | 1000 | 1000 | 8.203 | 10.94 |
| fs_m55 | 1000 | 1000 | 8.203 | 11.72 |
| fs_125 | 1000 | 1000 | 8.594 | 11.72 |

| corner | supply (V) | mean (mV) | sigma (mV) | mean - 3 sigma (mV) |
|---|---|---|---|---|
| tt_27 | 1.08 | 234.3 | 8.46 | 208.9 |
| tt_27 | 1.32 | 297.2 | 8.11 | 272.9 |

| corner | supply (V) | RSNM (mV) | WWTV (mV) | hold power (nW) | single Qcrit (fC) | pair Qcrit (fC) |
|---|---|---|---|---|---|---|
| ss_m55_bcs | 1.08 | 225.3 | 399.8 | 0.00397 | 1000 | 7.031 |
| ss_m55_bcs | 1.2 | 252.5 | 507.3 | 0.0108 | 1000 | 8.203 |
| ss_m55_bcs | 1.32 | 281.4 | 612.6 | 0.028 | 1000 | 9.375 |
| ss_125_bcs | 1.08 | 236.4 | 496.2 | 0.706 | 1000 | 7.812 |
| ss_125_bcs | 1.2 | 267.2 | 591.1 | 0.93 | 1000 | 8.984 |
| ss_125_bcs | 1.32 | 297.7 | 681.0 | 1.23 | 1000 | 10.55 |
| ff_m55_wcs | 1.08 | 246.8 | 505.3 | 0.0795 | 1000 | 8.594 |
| ff_m55_wcs | 1.2 | 278.9 | 594.4 | 0.179 | 1000 | 10.55 |
| ff_m55_wcs | 1.32 | 310.5 | 680.2 | 0.397 | 1000 | 12.5 |
| ff_125_wcs | 1.08 | 250.8 | 571.3 | 22.2 | 1000 | 9.375 |
| ff_125_wcs | 1.2 | 275.9 | 657.6 | 27.9 | 1000 | 10.94 |
| ff_125_wcs | 1.32 | 300.1 | 744.2 | 34.8 | 1000 | 12.5 |

Every row is met at both supply ends at every corner. RSNM is least at sf_m55 and 1.08 V (207.5 mV against 150 mV), WWTV at ss_m55 and 1.08 V (399.8 mV against 250 mV), and the Monte Carlo RSNM at 1.08 V (208.9 mV against 100 mV). Every single node holds at the 1000 fC ceiling at every point. Hold power at tt_27 is 0.293 nW at 1.32 V, inside the 1 nW of its 1.2 V row, and the hot hold power stays inside the 50 nW stretch row at ff_125 and 1.32 V (34.8 nW). The least pair critical charge, which no row gates, is 6.25 fC at sf_m55 and 1.08 V.

The passive crossings give exactly the figures of their ss and ff partners at the same temperature and supply, as expected from the note above. They were run, and they add no case.

An earlier full run at the first search's sizing, made with the same script on the same day, found RSNM at sf_125 and 1.08 V at 145.29 mV, the one miss, and hold power at tt_27 and 1.32 V at 1.12 nW, over the 1 nW of the 1.2 V row, which no locked row holds at the supply ends.

### Strike after an access

The after-access bench (`benches/seu_access.sp`) was added to the study after the run above, and
run alone with `study/crossings.py --benches seu_access --jobs 3` on 2026-12-24, on the extracted
cell (RC parasitics) at the same sizing, built from the tree of this landing (layout sha256
7a5100b4e25f). The run made 30 sims in 887 s, 53 to 128 s each while a sizing resume shared the
machine. The tables were printed by `study/crossings.py --table` from that run.

| corner | after-access upsets at 1.08 V (of 24 cases) | after-access upsets at 1.32 V (of 24 cases) |
|---|---|---|
| tt_27 | 0 | 0 |
| ss_m55 | 0 | 0 |
| ss_125 | 0 | 0 |
| ff_m55 | 0 | 0 |
| ff_125 | 0 | 0 |
| sf_m55 | 0 | 0 |
| sf_125 | 0 | 0 |
| fs_m55 | 0 | 0 |
| fs_125 | 0 | 0 |

| corner | 1.08 V | 1.2 V | 1.32 V |
|---|---|---|---|
| ss_m55_bcs | 0 | 0 | 0 |
| ss_125_bcs | 0 | 0 | 0 |
| ff_m55_wcs | 0 | 0 | 0 |
| ff_125_wcs | 0 | 0 | 0 |

Every case of the 24 holds the 100 fC strike at every corner, both supply ends and every passive
crossing, and every run judged all 24 cases, so seu_access and seu_access_cases are met everywhere
and no supply row is needed for them.

## Earlier run on the schematic

Before this study was moved to the extracted cell, RSNM and WWTV were run on 2026-12-23 on the schematic netlist at the first search's sizing (`sizing/rhsp16t-first-search.toml`), without mismatch samples.

| corner | RSNM at 1.08 V (mV) | RSNM at 1.32 V (mV) | WWTV at 1.08 V (mV) | WWTV at 1.32 V (mV) |
|---|---|---|---|---|
| tt_27 | 179.8 | 230.1 | 566.2 | 741.6 |
| ss_m55 | 193.6 | 238.8 | 457.9 | 675.8 |
| ss_125 | 173.6 | 224.5 | 570.3 | 748.2 |
| ff_m55 | 182.2 | 230.7 | 571.1 | 740.3 |
| ff_125 | 167.0 | 212.8 | 633.1 | 790.4 |
| sf_m55 | 162.8 | 209.8 | 501.7 | 722.8 |
| sf_125 | 145.4 | 196.2 | 620.2 | 794.6 |
| fs_m55 | 210.5 | 256.8 | 505.7 | 702.0 |
| fs_125 | 195.3 | 242.4 | 595.5 | 756.8 |

RSNM missed its 150 mV bound at sf_125 and 1.08 V (145.4 mV). The same corner is the least at 1.2 V as well (170.7 mV on the schematic), and RSNM there falls by about 25 mV for each 0.12 V of supply. At the paper's ratios the same point gave 144.6 mV. WWTV kept at least 207 mV above its 250 mV bound, with its least value at ss_m55 and 1.08 V. Both directions of write, and both lobes of the butterfly, gave equal figures at every point, as the symmetric cell without mismatch should.

The strike bench was run the same way at the paper's ratios (wa 0.45 um), before the search. Every single node (Q and S0 with 1 stored, QB and S1 with 0 stored) held at the 1000 fC ceiling at every corner and at both supply ends. The pair strike fell with the supply:

| corner | pair Qcrit at 1.08 V (fC) | pair Qcrit at 1.32 V (fC) |
|---|---|---|
| tt_27 | 3.13 | 5.47 |
| ss_m55 | 2.34 | 3.91 |
| ss_125 | 3.13 | 5.47 |
| ff_m55 | 3.52 | 6.64 |
| ff_125 | 5.08 | 8.98 |
| sf_m55 | 2.73 | 4.69 |
| sf_125 | 3.91 | 6.64 |
| fs_m55 | 3.52 | 5.47 |
| fs_125 | 4.30 | 7.03 |
