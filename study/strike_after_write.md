# Strike soon after a write

The pattern test on the array schematic reads 64 wrong bits at fs_m55: every cell struck at Q or
QB in the checkerboard hold flips, while every cell holds its S0 or S1 strike and every other
pattern corner reads all 256 bits. The cell's own strike bench holds 1000 fC at every corner, but
it starts the cell from its settled hold levels. In the array the strikes come 10 to 17 ns after
the last write or read of the row.

`study/strike_after_write.py` runs `study/strike_after_write.sp`, which is the strike bench of
`benches/seu.sp` with the hold bias replaced by a write. Each of its cells is written from the
opposite state at 1 ns, with ideal bit lines and word lines, and struck with 100 fC at Q, S0, QB
or S1 a given time after the write has ended. The upset rule and the delivered-charge check are
those of `hoist.seu`: a cell flips when either storage pair has the wrong sign 20 ns after the
strike.

    PYTHONPATH=. .venv/bin/python study/strike_after_write.py --jobs 5

Run of 2026-12-23 on the schematic netlist at commit 483aac1 with the cell sizing of
`sizing/rhsp16t.toml`, time from the end of the write to the strike:

| corner | 10 ns | 20 ns | 50 ns | 100 ns | 300 ns | 1000 ns |
|---|---|---|---|---|---|---|
| tt_27 | holds | holds | holds | holds | holds | holds |
| ss_m55 | holds | holds | holds | holds | holds | holds |
| ff_125 | holds | holds | holds | holds | holds | holds |
| sf_125 | holds | holds | holds | holds | holds | holds |
| fs_m55 | Q, QB flip | Q, QB flip | Q, QB flip | Q, QB flip | holds | holds |

At fs_m55 the write leaves S0 of a stored 1 near the PMOS threshold, because only PMOS devices reach
S0, and S0 then sinks towards its hold level by leakage. In a run of the same lone cell, S0 was at
0.46 V 20 ns after the write, 0.42 V at 100 ns, 0.39 V at 300 ns and 0.36 V at 1 us, against
0.24 V at the hold operating point that the strike bench starts from. While S0 is high, the storage
pull-up N3 (gate S0) is partly on, so a strike that drops Q lets QB rise through P4 and N3, and the
cell follows. The same holds for QB and S1 of a stored 0.

Two changes to the array were tried on copies of the fs_m55 pattern deck, run to 21 ns and not kept
in the repository:

| change | bit line low point during the strike | struck cell r0c0 |
|---|---|---|
| none (precharge PMOS 1 um) | -0.56 V | flips |
| precharge PMOS 16 um | 1.10 V | flips |
| only r0c0 struck, precharge 1 um | not recorded | flips |
| only r0c0 struck, precharge 16 um | not recorded | flips |

Neither the bit line nor the number of strikes is therefore the cause. Closing the case needs a
cell sizing that holds a strike soon after an access, so a strike bench that starts from the write,
as this one does, belongs in the cell's search. The pattern row stays open until then.
