# Supply crossings of the bitcell benches

The rows of the bitcell are held at 1.2 V, and the specification covers 1.08 V to 1.32 V. This study runs the RSNM, WWTV and strike testbenches at both supply ends at every process and temperature corner, on the schematic netlist, to find the cases that the 1.2 V rows do not see. The table below was printed by `study/crossings.sh rsnm wwtv` on 2026-12-23 at the searched sizing of `sizing/rhsp16t.toml` (run nsga2-seed1-p16-g12), without mismatch samples.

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

RSNM misses its 150 mV bound at sf_125 and 1.08 V (145.4 mV). The same corner is the least at 1.2 V as well (170.7 mV on the schematic), and RSNM there falls by about 25 mV for each 0.12 V of supply. At the paper's ratios the same point gave 144.6 mV, so the search, which screens RSNM at 1.2 V only, gained 0.8 mV there. WWTV keeps at least 207 mV above its 250 mV bound everywhere, with its least value at ss_m55 and 1.08 V. Both directions of write, and both lobes of the butterfly, gave equal figures at every point, as the symmetric cell without mismatch should.

The miss stays listed under `study:crossings:rhsp16t` in `signoff/pending`. Holding it needs RSNM screened at sf_125 and 1.08 V, about 25 mV more than the 1.2 V guard asks. The passive crossings (ss with bcs, ff with wcs) were not run, because the schematic netlist holds no extracted resistance or capacitance for them to act on.

`signoff sim` exits 1 when a point misses its row, so the script takes the printed figures whatever the exit code, and stops only when a run prints none.

## Critical charge

The strike bench was run the same way, by `study/crossings.sh seu` on 2026-12-23, at the paper's ratios (wa 0.45 um) before the search. Every single node (Q and S0 with 1 stored, QB and S1 with 0 stored) holds at the 1000 fC ceiling at every corner and at both supply ends, so `seu_100fc` keeps its margin over the whole supply range. The pair strike, which is printed and not gated, falls with the supply:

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

Both stored values gave the same pair figure at every point on the schematic. The Monte Carlo RSNM was not run at the supply ends.

