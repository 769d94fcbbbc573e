# Duty of clk_out at ss_hot on the extracted line

## Result

The duty bench with ten mismatch samples at ss_hot (`signoff sim signoff/aramdll.toml duty --corner ss_hot --samples 10`, 2026-12-23, branch benches-18, commit 825315f, extracted line with the other blocks schematic) gives clk_out duty 52.35 to 56.08%, and three samples lie above the 55% of duty_high. Every sample finds its 800 MHz code at coarse 0, fine 16 to 28. The ring duty at osc is 55.8 to 56.9% in every sample, and the ring buffer brings it down by 1 to 4 points. On the schematic with its estimated wires the same bench gave 53.3 to 55.8% (two samples above).

## Cause

The waveforms were read in a scratch deck of the duty bench at (0, 20), ss_hot without mismatch (801.4 MHz), with the internal nodes saved. At coarse 0 the ring is three gates: the turn NAND2 of element 0 (osc to x0), the return NAND3 (x0 to ring) and the output NAND2 of inj_mux (ring to osc). The delays of each half period are:

| Half period | osc to x0 | x0 to ring | ring to osc | Sum |
|---|---|---|---|---|
| osc high | 211.2 ps | 363.9 ps | 126.2 ps | 701.3 ps |
| osc low | 258.2 ps | 92.0 ps | 196.4 ps | 546.5 ps |

The high half is 155 ps longer, which makes 56.2% at osc and 54.2% at clk_out. Nearly all of it is in the return NAND3, whose single 2.52 um pmos pulls ring up against the ring's share of the fine loads and the drawn wires (364 ps), while its three 6.3 um low-Vt nmos pull it down in 92 ps. x0 itself swings only 0.07 to 1.31 V, because the small turn NAND2 drives the two NAND3 inputs of the pair (out and tap). osc, ring and tap swing fully.

## Attempts

| Try | Change in the scratch copy of the extracted netlist | osc duty | clk_out duty | Period at (0, 20) | tap swing |
|---|---|---|---|---|---|
| none | | 56.2% | 54.2% | 1247.9 ps | 0.00 to 1.66 V |
| 1 | x0-input pmos of the out NAND3 from 2.52 to 3.78 um | 53.4% | 50.9% | 1171.7 ps | 0.00 to 1.50 V |
| 2 | x0-input pmos of both NAND3 (out and tap) from 2.52 to 3.78 um | 53.3% | 50.8% | 1191.7 ps | 0.00 to 1.70 V |

Try 1 centres the duty but leaves tap, which carries fine loads, at 88% of vdd, so the tap NAND3 must follow. Try 2 keeps the pair matched and every tuning node full swing. These tries change the extracted netlist by hand in build/scratch/duty and only show the size of the effect. The mend must be made in the line's schematic and layout (the element 0 NAND3 pair of analog/coarse_line.sp and layout/dcdl.tcl), and then run in duty, line_tuning and the loop at every corner, because a faster ring rise also moves the injection timing and the detector balance.

Not mended yet. duty_high stays on signoff/pending.
