# Pair strikes on the RHSP16T cell

When 1 is stored in the RHSP16T cell, N5 is on (its gate S1 is at VDD), so a strike on nb can pull Q down through it. P3 is also on (its gate QB is at 0), so a strike on nd can pull S0 up through it. This study checks whether charge shared between the nodes behind those devices (nb, nd) and the sensitive pair (Q, S0) upsets the cell as easily as a strike shared by Q and S0, which is what the 1.62 um Q to S0 spacing protects against.

The figures were made by `study/pair_strikes.py` at the tt_27 corner on the schematic netlist (`build/netlist/rhsp16t.spice`). To repeat them, run this from the repository root:

```
PYTHONPATH=. python3 study/pair_strikes.py
```

The runs are kept under `build/study/pair_strikes/`, one folder per case and charge. The script exits non-zero if any ngspice run fails, if a figure is missing from a log, or if the delivered charge differs from the requested one by more than 1 %.

## Method

The cell is held with 1 stored (WL and both bit lines at VDD, WWL at 0), and the transient starts from the DC operating point seeded by `.nodeset`, as in the hold testbench. A double-exponential current I(t) = I0 (exp(-t/200 ps) - exp(-t/50 ps)) is applied at 1 ns, which carries I0 x 150 ps of charge. A strike on NMOS diffusion draws current out of its node and a strike on PMOS diffusion drives current into it. In a pair strike both nodes receive the same charge at the same instant.

The cell counts as upset when v(Q)-v(QB) or v(S1)-v(S0) has the wrong sign 20 ns after the strike. The critical charge is found by bisection between 0 and 200 fC on a 0.5 fC grid, and the table gives the lowest charge seen to upset the cell.

## Results

| Strike | Nodes struck | Critical charge per node (fC) |
| --- | --- | --- |
| Q | Q down | above 200 |
| S0 | S0 up | above 200 |
| nb | nb down | above 200 |
| nd | nd up | above 200 |
| Q+S0 | Q down, S0 up | 4.5 |
| nb+nd | nb down, nd up | 20.5 |
| nb+S0 | nb down, S0 up | 20.0 |
| Q+nd | Q down, nd up | 7.0 |

Every pair that combines a pull-down on the Q side ({Q, nb}) with a pull-up on the S0 side ({S0, nd}) upsets the cell at a few tens of femtocoulombs at most, while no single node upsets it below 200 fC. Diffusion on Q or nb must therefore be kept from diffusion on S0 or nd by the same 1.62 um spacing as the Q to S0 pair. By symmetry the same applies to {QB, na} against {S1, nc} when 0 is stored, which this study does not simulate. The study says nothing about whether 1.62 um is enough, because that depends on how charge spreads in the substrate.

The pairs that include nb need about four times the charge of Q+S0. The likely reason is that the strike must first pull nb below Q before N5 conducts, while P5 keeps supplying nb. Q+nd is close to Q+S0, most likely because the falling Q also turns off N2, which holds nd at 0.

## Extracted cell

The strike bench of the sign-off prints the pair critical charge (`qcrit_pair_fc`) of Q with S0 when 1 is stored and of QB with S1 when 0 is stored, and no row gates it. It is the charge on each of the two nodes, and it is what the 1.62 um spacing guards against. The figures below come from `signoff run signoff/rhsp16t.toml` on the extracted netlist (RC parasitics) at 1.2 V, at the sizing of the search with lengths (`sizing/rhsp16t.toml`), run on 2026-12-23. The supply ends are tabled in `study/crossings.md`.

| corner | pair Qcrit, 1 stored (fC) | pair Qcrit, 0 stored (fC) |
|---|---|---|
| tt_27 | 9.77 | 10.16 |
| ss_m55 | 8.20 | 8.98 |
| ss_125 | 8.98 | 9.77 |
| ff_m55 | 10.55 | 10.94 |
| ff_125 | 10.94 | 11.33 |
| sf_m55 | 7.42 | 7.42 |
| sf_125 | 9.38 | 9.77 |
| fs_m55 | 9.77 | 10.55 |
| fs_125 | 10.16 | 10.94 |

## Notes

The bisection assumes that upset is monotonic in charge. Two further checks were run once with the same decks, outside the script. A sweep from 5 fC to 200 fC in 5 fC steps showed a single threshold for each case, and reducing the maximum time step from 10 ps to 1 ps did not move any threshold.

The weak levels recover slowly after a strike that does not upset the cell. After 4 fC on Q and S0, Q is at 0.80 V and S0 at 0.33 V 20 ns later, and a longer run showed Q still at 0.92 V after 1 us (0.98 V before the strike). The upset check uses the sign of each pair, so these levels are well clear of it, but a second strike in that window finds the cell with less margin.
