# Sense amplifier topology and offset

The amplifier is a latch with a clocked tail (NT1, NT2 on SAE), an NMOS input pair on BL and BLB
(NI1, NI2), cross-coupled inverters (NL1, NL2, PL1, PL2), PMOS precharge of both outputs (PC1, PC2),
and two devices that the first drawing lacked: PMOS precharge of the inner nodes xl and xr (PX1,
PX2) and an equaliser between OUT and OUTB (PE), all on SAE. The latch NMOS pair is drawn at
L = 0.5 um, and every other device at 0.13 um.

The bit lines sit near VDD, so the input pair leaves saturation once its drains fall by about one
threshold, before the latch NMOS pair conducts. The input pair then acts as a resistor under the
latch pair, and the latch pair's own mismatch reaches the input almost unattenuated. The kit's
mismatch model also varies the drawn length by 2 nm (one sigma) regardless of width, which is 1.5 %
of 0.13 um. Both effects are cut by a longer latch NMOS channel, which is why that pair is drawn at
0.5 um. The search varies widths only and keeps these lengths.

`study/sense_amp_topology.py` runs the offset bench on 40 mismatch samples at tt_27, and the stepped
split on the first four, for the drawn amplifier and three variants of it, on the schematic netlist
at the starting sizing of the search (tail 0.3 um, input pair 3.0 um, latch NMOS 2.0 um, latch PMOS
0.5 um, precharge 1.0 um, inner precharge 0.5 um, equaliser 1.0 um). It also plants a 10 mV source
in series with each gate in turn, without mismatch, and runs the stepped split at the kit's default
tolerances. Run of 2026-12-23:

| variant | sigma (mV) | 3 sigma offset (mV) | stepped minus bisection, seeds 1 to 4 (mV) |
|---|---|---|---|
| as drawn | 12.6 | 37.9 | +0.18, -0.04, +0.16, +0.12 |
| no equaliser | 13.7 | 41.3 | +0.52, -0.27, -0.12, no decision at 2.50 mV within 0.9 ns |
| no inner precharge, no equaliser | 13.3 | 40.3 | -1.54, +1.34, -0.01, +1.88 |
| latch NMOS at L 0.13 um | 15.2 | 45.8 | -0.02, -0.16, +0.30, -0.48 |

| device | offset per gate shift (mV/mV) |
|---|---|
| NI1, NI2 (input pair) | -0.98, +1.02 |
| NL1, NL2 (latch NMOS, L 0.5 um) | -0.90, +0.90 |
| PL1, PL2 (latch PMOS) | -0.12, +0.12 |
| PC1, PC2 (output precharge) | +0.04, -0.04 |
| NT1, NT2, PX1, PX2, PE | 0.00 |

The latch NMOS pair weighs nearly as much as the input pair itself, so its area matters as much.

The stepped split runs 401 decisions back to back, so it shows what one decision leaves behind for
the next. Without the inner precharge, the inner node on the side that fell recharges only to about
VDD minus a threshold through the latch NMOS device, and the next decision leans towards the last
one by up to 1.9 mV. The equaliser removes what the output precharge leaves of the last decision
within the 1 ns precharge of the stepped bench.

The offset and stepped benches also need tight tolerances (reltol 1e-5). At the kit's defaults the
stepped split of seeds 1 to 3 lay within 0.32 mV of the tight bisection, but the decision of seed 4
changed three times (at -0.5, 0.5 and 1.0 mV), from integration error alone.

## Offset of the drawing

`layout/sense_amp.py` draws the amplifier mirror-symmetric about a vertical axis, with Metal2
tracks for SAE, OUT, OUTB and SAE again between the device rows, so that each output runs beside
one SAE track at the same spacing and the rising SAE kicks both alike. Every column carries a Metal1
pad that spans both output tracks, so the two halves differ only in their Via1 cuts and track ends.

The drawing's own offset is 2.1 mV, from `signoff sim signoff/sense_amp.toml offset --samples 0`
on the extracted netlist without mismatch at the searched sizing (run of 2026-12-23). A first
drawing with a single SAE track beside OUT gave -19.7 mV at the search's starting sizing.
