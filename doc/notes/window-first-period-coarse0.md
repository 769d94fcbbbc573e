# Injection: a short first period after the injected edge at coarse 0

## Fault

A manual start on transistors at ss_hot (loop_manual, signoff sim run of 2026-12-25 on the circuit of commit 0900e5c, extracted line) checks the lock code (0, 37) on transistors, starts from (0, 41) with the reference 150 ps late from cycle 20, and sets lock 12 reference cycles after the injected restart. Lock is held, but clk_out moves 61.7 ps peak to peak over the locked frames against the specification's 50 ps. In every locked frame the first osc period after the injected edge is 1200 to 1209 ps and the other seven are 1256 to 1260 ps, so the time interval error of clk_out drops by about 55 ps at each injection and climbs back over the frame. The loop settles with the ring about 7 ps a period slow, which makes up the first period's shortfall over the frame.

## Cause

The block runs below use the model bench's injection deck (ring, divider, detector and output buffer at a fixed code, injected every 10 ns) with one reference edge moved 40 ps early, so that the own edge comes 40 ps later in that frame. They were made at ss_hot with the netlist of that signoff sim run and x0, ring, gate, ref_b and release saved, as scratch runs that are not kept in the project.

At coarse 0 the ring is three gates long (osc, x0, ring). Element 0's turn gate is a lattice NAND2 (0.84 um pmos, 0.65 um nmos) that drives x0 into the return NAND3 and the tap NAND3, 20 um of gate. At (0, 38) x0 swings between about 0.15 and 1.4 V at 1.71 V, so it is still rising when the injected osc edge comes (1.30 to 1.43 V) and falls back from there. The later the own edge, the lower x0 is at the injected edge and the sooner it turns ring back: the first period after the injected edge shortens by 0.47 ps for each ps that the own edge comes late (1225.7 ps with the own edge 27 ps after ref_buf, 1183.1 ps with it 117 ps after). Gate releases ring only about 80 ps before the injected osc rise, so ring is still at 0.85 to 1.1 V at that rise, which shortens the first period further. At tt and ff_cold the lock codes are at coarse 1 and 2, where x0 is static.

## Attempts

None is kept. The block runs give the first period's shortfall against the free period with the own edge near lock, and its slope against the own edge's lateness.

| Attempt | Change | Block runs at ss_hot | Further runs |
|---|---|---|---|
| none | the circuit of commit 0900e5c | shortfall 55 ps, slope -0.47, x0 up to 1.4 V | loop_manual 61.7 ps |
| 1 | turn gate of element 0 widened 1.5 times (edited extracted netlist) | x0 up to 1.62 V, slope -0.09, shortfall still 43 ps, coarse 0 157 ps faster at (0, 38) | loop_manual with the edited netlist (scratch run): lock code (0, 94), the fine code dithers across the segment boundary 95 to 96 and clk_out moves 121.6 ps. loop_one at ss with -40 °C (scratch run): lock set 17 cycles after the wake and held, fine code 95 and 96, 116.8 ps against 128.9 ps |
| 2 | a minimum NAND2 in parallel with element 0's turn gate, drawn and extracted (DRC and LVS clean, 3569.2 um2), and the gate driver's ref_n pmos at 2.52 um | with the turn gate 1.5 times wider in the netlist instead of the drawn cell: shortfall 6 ps, slope -0.21 | signoff sim: coarse_overlap 22.4, 24.9 and 23.3% at ss_hot, tt and ff_cold against at least 25%, the model fit's lock code check did not settle at tt and ff_cold, and at ss with -40 °C the model did not lock from a cold start; loop_manual (signoff sim): lock code (0, 79), the fine code dithers across the segment boundary 79 to 80 and clk_out moves 125.3 ps |
| 3 | two pmos of 0.42 um in parallel with the turn gate's pmos, gate driver as in attempt 2 | coarse 0 only 29 ps faster at (0, 38), but osc high for 712 of 1229 ps (58%) | none |

A faster gate alone (ref_n pmos 2.52 or 7.56 um, block runs) lets the ring path lift osc before the reference path. The frames then alternate, with a slope of -0.8 to -0.94.

Both attempts that reached the loop moved the lock code at ss_hot onto a fine segment boundary, where each step is about five units (fine-segment-weight), so their loop figures show that boundary rather than the injection.

## Left open

x0's slow edges are most of coarse 0's delay. A stronger turn gate lets x0 reach the rail, but coarse 0 then runs 100 to 190 ps faster at ss_hot and its overlap with coarse 1 falls under 25%, while a stronger rise alone moves the ring's duty at coarse 0. A mend needs coarse 0's delay from stages that settle within the half period, which is a change of the line beyond sizing, or a detector balance that locks the own edge earlier at coarse 0 (l1-matched-points). The row det_jitter_manual_start stays pending with 61.7 ps, and the model keeps its constant injection stretch, fitted at each corner, because no circuit change landed.
