# Channel length of the bitcell groups

The first search held every channel at 0.13 um. Its highest-RSNM verified point (widths below, 184.0 mV at sf_125 and 1.2 V) sat at the 0.15 um floor of the PMOS read-access width, so a weaker read access could only come from a longer channel. This study sweeps the access_p length of that point on the schematic netlist and asks whether RSNM at sf_125 and 1.08 V reaches the search's 165 mV guard. Every other group is then set to 0.30 um and 0.50 um, one at a time, to find the other levers.

| group | access_n | access_p | pulldown | pullup_stack | internal_pullup | read_stack | read_partner |
|---|---|---|---|---|---|---|---|
| W (um) | 0.735 | 0.155 | 1.08 | 0.16 | 0.19 | 0.92 | 0.91 |

The tables were printed by `.venv/bin/python study/length_sweep.py --jobs 3` on 2026-12-23 (132 ngspice runs, 201 CPU s in 70 s). The script writes `study/length_sweep.json`, which the search reads to seed its first population. RSNM and WWTV are without mismatch samples. RAT is read at ss_125 with 64 cells on the bit line.

## access_p length

| L (um) | RSNM sf_125 1.08 V (mV) | RSNM sf_125 1.2 V (mV) | WWTV ss_m55 (mV) | hold tt_27 (nW) | hold ff_125 (nW) | RAT ss_125 (ps) |
|---|---|---|---|---|---|---|
| 0.13 | 153.3 | 184.0 | 469.3 | 0.300 | 92.7 | 116.6 |
| 0.15 | 153.2 | 184.0 | 474.3 | 0.315 | 89.3 | 137.1 |
| 0.18 | 153.2 | 184.0 | 477.9 | 0.318 | 84.9 | 164.3 |
| 0.20 | 153.3 | 184.0 | 478.7 | 0.314 | 82.6 | 180.9 |
| 0.25 | 153.4 | 184.8 | 477.9 | 0.301 | 78.4 | 221.2 |
| 0.30 | 154.0 | 188.1 | 474.9 | 0.291 | 75.8 | 260.4 |
| 0.35 | 156.3 | 192.0 | 470.9 | 0.283 | 74.0 | 299.1 |
| 0.40 | 159.1 | 196.4 | 466.4 | 0.278 | 72.8 | 337.6 |
| 0.45 | 162.1 | 200.8 | 461.5 | 0.275 | 71.9 | 376.0 |
| 0.50 | 165.5 | 204.7 | 456.5 | 0.272 | 71.2 | 414.5 |

The guard is reached, barely, at the longest length: 165.5 mV at L 0.50 um. The price is read access time, which grows from 117 ps to 414 ps, far past the 150 ps stretch row. Below 0.25 um the access_p length hardly moves RSNM.

## Other groups, one at a time

| group | L (um) | RSNM sf_125 1.08 V (mV) | RSNM sf_125 1.2 V (mV) | WWTV ss_m55 (mV) | hold tt_27 (nW) | hold ff_125 (nW) | RAT ss_125 (ps) |
|---|---|---|---|---|---|---|---|
| access_n | 0.30 | 153.3 | 184.0 | 468.9 | 0.405 | 118.2 | 117.7 |
| access_n | 0.50 | 153.3 | 184.0 | 469.4 | 0.481 | 127.2 | 118.5 |
| pulldown | 0.30 | 129.1 | 152.5 | 469.2 | 0.471 | 124.8 | 117.0 |
| pulldown | 0.50 | 113.1 | 133.5 | 469.0 | 0.598 | 135.7 | 117.4 |
| pullup_stack | 0.30 | 231.0 | 262.7 | 494.9 | 0.349 | 43.2 | 115.7 |
| pullup_stack | 0.50 | 249.1 | 278.9 | 498.6 | 0.205 | 34.3 | 114.6 |
| internal_pullup | 0.30 | 153.3 | 184.0 | 466.2 | 0.264 | 70.4 | 112.0 |
| internal_pullup | 0.50 | 153.3 | 184.0 | 463.0 | 0.275 | 66.2 | 106.5 |
| read_stack | 0.30 | 153.3 | 184.0 | 466.1 | 0.677 | 189.1 | 120.2 |
| read_stack | 0.50 | 153.3 | 184.0 | 473.9 | 0.872 | 210.8 | 119.5 |
| read_partner | 0.30 | 152.0 | 181.5 | 469.4 | 0.467 | 124.2 | 116.4 |
| read_partner | 0.50 | 151.4 | 180.8 | 468.4 | 0.592 | 134.9 | 116.3 |

The pull-up stack is the strong lever. At 0.30 um it adds 78 mV of RSNM at sf_125 and 1.08 V, raises WWTV and cuts the hot hold power from 93 nW to 43 nW, with no cost in read access time. A longer pull-down does the opposite, and a longer read stack or read partner raises the hold power. The cause of that rise was not studied. The NMOS access and the internal pull-up lengths barely move RSNM.

## Seeds of the search

The search seeds its first population with the sweep's best point (access_p at 0.50 um) and with points of the first front, spread over their area, each given one length step in turn: access_p at 0.50 um, pullup_stack at 0.30 um and pullup_stack at 0.50 um. The pull-up steps come from the table above, because the access_p sweep alone reaches the guard only at a read access time three times the stretch row.

## Search with lengths

The search over fourteen variables was run as `bin/hoist search rhsp16t --seed 1 --population 16 --generations 12 --jobs 6` on 2026-12-23 (run nsga2-seed1-p16-g12, recorded in `sizing/rhsp16t.toml`). It made 192 evaluations and 14952 bench runs, 18216 ngspice CPU s in 3136 s wall on 6 jobs of this 8-core machine (5.81 CPU/wall). The feasible members per generation were 12, 14, 16, 16, 16, 16, 16, 16, 16, 16, 16 and 16. Every one of the 53 points of the final front was verified, at all nine corners and at 1.08 V and 1.32 V, and every one passed. Each front point has the pull-up stack at 0.29 um to 0.50 um, and RSNM at the supply ends runs from 207.6 mV to 230.7 mV over the front, with areas from 42.23 um2 to 52.41 um2.

The choice is the least area among the points that hold every guard:

| group | access_n | access_p | pulldown | pullup_stack | internal_pullup | read_stack | read_partner |
|---|---|---|---|---|---|---|---|
| W (um) | 0.45 | 0.45 | 0.395 | 0.15 | 0.15 | 0.49 | 0.425 |
| L (um) | 0.13 | 0.13 | 0.13 | 0.29 | 0.13 | 0.14 | 0.13 |

On the schematic it gives RSNM 237.5 mV (sf_m55), 207.6 mV at the supply ends (sf_m55 and 1.08 V), WWTV 555.5 mV and 446.9 mV at 1.08 V (both ss_m55), RSNM at mean minus 3 sigma 237.1 mV at 1.2 V and 205.0 mV at 1.08 V, hold power 0.176 nW at tt_27 and 27.9 nW at ff_125, every single-node critical charge at the 1000 fC ceiling, a drawn area of 42.23 um2 and a hardened spacing of 1.82 um. The least margin to the locked bounds is 38 % (RSNM at the supply ends).

## Attempts at rsnm_supply

| attempt | run | RSNM at sf_125 and 1.08 V | result |
|---|---|---|---|
| first search, widths only at L 0.13 um | nsga2-seed1-p16-g12, `sizing/rhsp16t-first-search.toml` | 145.4 mV on the schematic, 145.3 mV after extraction | missed |
| access_p length sweep of the best first-search point | `study/length_sweep.py`, this study | 165.5 mV on the schematic at L 0.50 um | guard reached, at 414 ps read access |
| search with lengths | nsga2-seed1-p16-g12, `sizing/rhsp16t.toml` | 225.0 mV on the schematic, 224.9 mV after extraction (least over every corner and supply end 207.5 mV, at sf_m55 and 1.08 V) | met, applied |

The row rsnm_supply is met after extraction by `signoff run signoff/rhsp16t.toml` at the applied sizing (run of 2026-12-23), so it was removed from `signoff/pending`.
