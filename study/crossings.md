# Supply crossings of the bitcell benches

The rows of the bitcell are held at 1.2 V, and the specification covers 1.08 V to 1.32 V. This study runs the RSNM, WWTV and strike testbenches at both supply ends at every process and temperature corner, on the schematic netlist, to find the cases that the 1.2 V rows do not see. The table below was printed by `study/crossings.sh rsnm wwtv` on 2026-12-23 at the paper's ratios (wa 0.45 um), without mismatch samples.

| corner | RSNM at 1.08 V (mV) | RSNM at 1.32 V (mV) | WWTV at 1.08 V (mV) | WWTV at 1.32 V (mV) |
|---|---|---|---|---|
| tt_27 | 179.0 | 228.0 | 529.2 | 701.1 |
| ss_m55 | 194.0 | 239.2 | 425.9 | 636.6 |
| ss_125 | 172.0 | 221.5 | 527.0 | 699.5 |
| ff_m55 | 182.8 | 229.9 | 541.0 | 706.3 |
| ff_125 | 162.3 | 205.2 | 595.2 | 746.5 |
| sf_m55 | 166.0 | 212.3 | 479.0 | 686.5 |
| sf_125 | 144.6 | 193.5 | 575.2 | 731.7 |
| fs_m55 | 208.9 | 254.2 | 482.0 | 677.3 |
| fs_125 | 189.8 | 234.4 | 572.0 | 730.3 |

RSNM misses its 150 mV bound at sf_125 and 1.08 V (144.6 mV). The same corner is the least at 1.2 V as well (169.1 mV on the schematic), and RSNM there falls by about 24 mV for each 0.12 V of supply. WWTV keeps at least 176 mV above its 250 mV bound everywhere, with its least value at ss_m55 and 1.08 V. Both directions of write, and both lobes of the butterfly, gave equal figures at every point, as the symmetric cell without mismatch should.

The miss stays listed under `study:crossings:rhsp16t` in `signoff/pending` until the sizing search holds RSNM at the low supply. The passive crossings (ss with bcs, ff with wcs) were not run, because the schematic netlist holds no extracted resistance or capacitance for them to act on.

## Critical charge

The strike bench was run the same way, by `study/crossings.sh seu` on 2026-12-23. Every single node (Q and S0 with 1 stored, QB and S1 with 0 stored) holds at the 1000 fC ceiling at every corner and at both supply ends, so `seu_100fc` keeps its margin over the whole supply range. The pair strike, which is printed and not gated, falls with the supply:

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

