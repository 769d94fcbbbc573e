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

## Fix

The mend is attempt 4 of duty_high. The x0-input pmos (xmpb) of the return NAND3 is 3.78 um instead of 2.52 um, in the schematic (analog/coarse_line.sp) and in the drawn line (layout/dcdl.tcl), commit ae3f812. Both NAND3 of element 0 use the one subcircuit, so out and tap stay equal. In the drawing the wider pmos raises the column's vdd rail, and the cell grows from 15.31 to 16.57 um in height (3267.2 to 3536.0 um2).

The width was picked from a sweep in the scratch deck above (copy of the extracted netlist of commit 825315f, only the two x0-input pmos changed with their drain and source areas, (0, 20) at ss_hot without mismatch, about 15 s of one core a run):

| x0-input pmos | Period at (0, 20) | osc duty | clk_out duty | x0 swing | tap swing |
|---|---|---|---|---|---|
| 2.52 um | 1247.9 ps | 56.2% | 54.2% | 0.07 to 1.31 V | 0.00 to 1.66 V |
| 3.15 um | 1215.5 ps | 54.5% | 52.2% | 0.10 to 1.30 V | 0.00 to 1.68 V |
| 3.78 um | 1191.7 ps | 53.3% | 50.8% | 0.14 to 1.29 V | 0.00 to 1.70 V |
| 4.41 um | 1179.7 ps | 52.4% | 49.9% | 0.18 to 1.29 V | 0.00 to 1.70 V |

3.78 um puts clk_out near 50% at ss_hot, where duty_high was missed, and leaves room at the faster corners, whose duty falls with the same change. A wider pmos gains less than a point and loads x0 more, so its low level rises further. In the 4.41 um run the injected flag of inj_mux powered up low instead of high, so that row is not quite like the others.

## Runs on the drawn line

Every run below used the product files of commit ae3f812 (the later commits change only documents), on 2026-12-24, with the line extracted from the layout and inj_mux, ringbuf and outbuf as schematics. CPU is user time of the whole command.

| Run | Corner | Result | Folder | Wall, CPU |
|---|---|---|---|---|
| `make layout-drc` | | Magic drc(full) 0 errors | build/layout/drc.log | 3 s |
| `signoff run signoff/dcdl.toml -j 2` | tt, ss_hot, ff_cold | pass: DRC, LVS (432 devices, 68 ports), extraction 348.5 fF, line_overlap 42.5, 38.8 and 47.6%, dcdl-st-swap caught by LVS, area 3536.0 um2 | build/signoff/dcdl-duty | 3 min 21 s, 5 min 16 s |
| duty, ten samples | ss_hot | clk_out 49.00 to 52.83% at (0, 32 to 42), osc 52.3 to 53.7% | build/duty-ss_hot | 2 min 17 s, 4 min 28 s |
| duty, ten samples | tt | clk_out 47.28 to 50.38% at (0, 168 to 180), osc 47.6 to 48.6% | build/duty-tt | 2 min 3 s, 3 min 49 s |
| duty, ten samples | ff_cold | clk_out 50.50 to 52.94% at (1, 211 to 230), osc 49.4 to 51.1% | build/duty-ff_cold | 2 min 23 s, 4 min 31 s |
| line_tuning | ss_hot | range_high 883.0 MHz at (0, 0), range_low 111.3 MHz, coarse_overlap 30.0%, osc 99.4% high and 3.3% low at worst | build/line_tuning-ss_hot | 8 min 9 s, 8 min 4 s |
| line_tuning | tt | range_high 1204.9 MHz, range_low 149.2 MHz, coarse_overlap 35.3%, osc 99.4% and 1.6% | build/line_tuning-tt | 6 min 24 s, 6 min 13 s |
| line_tuning | ff_cold | range_high 1657.2 MHz, range_low 196.9 MHz, coarse_overlap 37.8%, osc 99.2% and 0.8% | build/line_tuning-ff_cold | 4 min 36 s, 4 min 35 s |
| line_steps | ss_hot | min_pulse 47.4% (osc, 600 MHz step (0, 171) to (1, 48) and back) | build/line_steps-ss_hot | 3 min 10 s, 3 min 5 s |
| line_steps | tt | min_pulse 47.6% (osc, 800 MHz step (0, 172) to (1, 47) and back) | build/line_steps-tt | 3 min 52 s, 3 min 49 s |
| line_steps | ff_cold | min_pulse 47.2% (rclk, 800 MHz step (1, 223) to (2, 64) and back) | build/line_steps-ff_cold | 4 min 34 s, 4 min 31 s |

duty_high and duty_low are met at every corner with ten samples. At ss_hot the worst sample is 2.2 points inside the limit, against 1.1 points over it before. At tt the ring now runs below 50% at osc, and clk_out is 2.3 points above duty_low. At ff_cold the 800 MHz code lies at coarse 1, and the duty is the same as before the change (50.5 to 52.9%).

The line rows hold with the wider pmos. Against the runs of the line before the change (commit 05112b8), range_high rises from 1159.0, 848.5 and 1585.6 MHz to 1204.9, 883.0 and 1657.2 MHz at tt, ss_hot and ff_cold, because coarse 0 runs faster, while coarse_overlap (35.3, 30.0 and 37.8%) and range_low move by less than 0.2 MHz. The 800 MHz code moves from (0, 152) to (0, 178) at tt and from (0, 22) to (0, 39) at ss_hot. The ring duty at osc over the band codes is 47.2 to 53.6%, 50.5 to 54.2% and 50.1 to 52.1%, against 50.1 to 53.6%, 53.8 to 55.1% and 50.1 to 51.6% before. min_pulse moves from 46.7, 46.0 and 47.4% to 47.6, 47.4 and 47.2%.

The faster rise of ring also moves the loop's injection timing and the detector balance, which were set on the line before this change. The loop bench with the detector fit on the running ring was run on this line at every corner (`signoff sim signoff/aramdll.toml loop --corner CORNER -j 1`, 2026-12-24, branch dl-18, which is the loop's branch at commit 90bba09 with this change merged, folders build/loop-CORNER of /work/wt-dl):

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| locked | 1 | 1 | 1 | 1 |
| relock_cycles | 17 | 17 | 19 | 24 at most |
| dj_pp_ps | 25.8 ps | 44.5 ps | 20.0 ps | 50 ps at most |
| own eighth edge spread over the locked frames | 19.4 ps | 20.0 ps | 17.0 ps | |
| inj_offset_ps | 3.2 ps | 13.4 ps | -0.5 ps | |
| model_error_pct | 30.9% | 11.1% | 23.6% | 20% at most |
| ngspice time of the transistor run | 1,555 s | 1,443 s | 1,707 s | |

Every loop row held before this change holds with it, and model_agreement, which the loop on the extracted line misses, moves from tt and ss_hot to tt and ff_cold.
