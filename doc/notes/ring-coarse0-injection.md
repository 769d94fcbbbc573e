# Ring fall after an injected edge at coarse 0

## Design

In a window the gate input of the return NAND3 is low and holds ring high, so osc stays low until the reference edge. On the reference edge ref_b falls and lifts osc, and gate rises so that the NAND3 can pull ring low again. At coarse 0 the ring is three gates long (osc, x0, ring), so ring must be low before x0 falls, one gate after the injected osc rise. Otherwise x0 turns ring back, ring never falls, and osc falls again as soon as ref_b returns high.

The ring now carries a small share of the fine loads and osc the rest, the return NAND3 has a strong pull-down, and gate rises about 200 ps after ref_buf at ss_hot instead of 308 ps:

| Part | Size | Reason |
|---|---|---|
| fine segment | 10 units on osc, 6 on ring (and tap), from 7 and 9 | ring falls through its share before x0 falls after an injected osc rise |
| single units | 12 on osc (f1 to f4, f6 to f9, f11 to f14), 3 on ring and tap (f0, f5, f10) | same direction as the segments |
| osc unit | 0.50 um switch, 1.2 times the ring unit | with the load moved to osc at the ring unit size the fine range fell short of 1.34 coarse steps at ss_hot |
| return NAND3 and tap NAND3 pull-down | 6.30 um low-Vt, from 2.52 um | pulls ring low about 75 ps after gate rises at ss_hot |
| gate driver | ref_n pmos next to the output, 7.56 um, stop pmos 7.56 um, tap pmos kept at 2.52 um | the internal node is high before the reference edge, and the tap load is unchanged |
| ref_n inverter | 3.36/2.52 um, from the 0.84/0.42 um logic inverter | gate no longer waits on a slow ref_n |

The reference NAND3 and the detector are unchanged.

## Cause

The waves of osc, ring, tap, x0, gate and ref_b around an injection at (0, 142) at ss_hot (schematic, scratch deck built from the model bench's injection deck, folder build/scratch/base) show the sequence. During the window ring sits at vdd, so it is not a partly charged node when the reference edge arrives. After the reference edge (ref_buf rising):

| Event | Time after ref_buf |
|---|---|
| ref_b falls | 98 ps |
| osc rises, lifted by ref_b | 303 ps |
| gate rises | 308 ps |
| x0 falls | 459 ps |
| lowest ring level | 64% of vdd |

Gate waits for the tap to fall through its copy of the ring share, and then drives a three-high pmos stack from a minimum inverter, so it rose only after osc. Ring, slowed by its share of the fine loads, was turned back by x0 at 64% of vdd, and osc fell again when ref_b returned high. The ring's low half period was lost, so the period after the injection was 300 to 309 ps short. The swing of ring in free running (about 90% of vdd at (0, 255)) comes from the same heavy ring node, but it is not what shortens the injected period.

## Attempts

Scratch runs at ss_hot, schematic, injection deck of the model bench with ring, x0, gate and ref_b saved (folders build/scratch/NAME, and NAMEL with the reference every eight free periods, so that the own edge lands near the reference edge). Stretch is the period after the injected osc rise minus the free period, for the first and second injection.

| Run | Change from the branch's ring | Stretch | Lowest ring | (0, 0) | Duty at (0, 255) |
|---|---|---|---|---|---|
| base | none, reference every 10 ns | -300, -309 ps | 64% | | 48.5% |
| v1 | ref_n inverter 1.68/1.26 um, ref_n pmos next to the output | -312, -351 ps | 49% | 893 ps | 48.5% |
| v2 | v1, stop and ref_n pmos 5.04 um | -323, -278 ps | 42% | | |
| v3 | v1, segments 11 on osc and 5 on ring | -99, -73 ps | 20% | 886 ps | 45.2% |
| v5 | v2, segments 13 and 3 | +1, +0.4 ps | 4% | 879 ps | 43.3% |
| v6 | v5, output NAND2 pull-down 1.68 um | +7, +7 ps | 5% | 893 ps | 43.7% |
| v7 | v5, output NAND2 pull-up 5.04 um | +7, +6 ps | 6% | 860 ps | 44.3% |
| v1L | v1 | -291, -309 ps | | | |
| v9L | v2, segments 9 and 7, NAND3 pull-down 5.04 um | -89, -67 ps | | 935 ps | 53.4% |
| v8L | v2, segments 11 and 5, NAND3 pull-down 5.04 um | -68, -46 ps | 4% | 933 ps | 51.0% |
| v10L | v2, segments 13 and 3, NAND3 pull-down 5.04 um | -55, -38 ps | 2% | | 48.6% |
| v13L | v2, segments 13 and 3, NAND3 pull-down 6.30 um | -54, -40 ps | 1% | 964 ps | 49.8% |
| k3L | v13, ref_n inverter 3.36/2.52 um, stop and ref_n pmos 7.56 um | -52, -32 ps | 1% | | |
| s106L | final sizes | -57, -40 ps | 2% | 990 ps | 52.1% |

v5 to v7 have no injection in the matched phase (reference every 10 ns), and their duty fell too far. The lighter ring share only helped once the NAND3 pull-down and the gate release were strong enough to bring ring to the bottom before x0 falls.

The model bench fits the injection at its own lock code, so it was run on copies of the tree (build/tree-NAME/build/model-ss_hot, schematic, ss_hot). Model dj is its model_dj_pp_ps.

| Run | Change from k3 | Lock code | Stretch | Injected minus own edge | Model dj |
|---|---|---|---|---|---|
| k3 | none | (0, 117) | -52.7 ps | +23.6 ps | 56.4 ps |
| k4 | reference NAND3 and its detector copy 0.84 um | (0, 114) | -24.8 ps | +50.7 ps | 54.2 ps |
| k5 | reference NAND3 and copy 0.63 um | no fit | +8.6, +14.2 ps | | |
| k4b | k4, 4.20 um pull-up back on the copy | no fit | -12.0, +4.3 ps | | |
| c1 | k4, single units 12 and 3 | (0, 116) | -27.6 ps | +46.3 ps | 72.8 ps |
| h2a | single units 12 and 3, osc units and osc segment share 1.2 times wider | (0, 98) | -46.6 ps | +29.5 ps | 44.1 ps |
| h2b | h2a, 4.20 um pull-up back on the copy | (0, 100) | -57.9 ps | +19.1 ps | 55.4 ps |

A slower ref_b (k4, k5) lets ring fall nearer the osc rise and halves the stretch, but the injection delay then depends strongly on where the reference lands against the tap. The fit of k5 and k4b stopped because the injected frame ran past the end of the injection run, and the same ring with the k4b detector in the working tree alternated between (0, 108) with +19.5 ps and (0, 118) with -9.6 ps and stopped after three runs (its folder was overwritten by the final run). The reference NAND3 therefore stays at 1.26 um and the detector is unchanged. With segments of 13 and 3 at the ring unit size, line_tuning at ss_hot gave an overlap of only 21.1% (folder overwritten by the final run), which set the 1.2 times wider osc units. That ring then gave a duty of 44.8% at (1, 255) at tt (the first final-array run, overwritten), so the segments moved to 10 and 6, which gave 49.4% there in a scratch run (build/scratch/s106t2).

## Results

line_tuning with the final sizes, schematic, signoff sim runs (folders build/lt-tt, build/lt-ss_hot and build/lt-ff_cold), against the branch's ring before this change (its note on the split fine loads):

| Figure | tt | ss_hot | ff_cold | ss_hot before |
|---|---|---|---|---|
| code (0, 0), f_code0_mhz | 1416 MHz | 1010 MHz | 1997 MHz | 1118 MHz |
| coarse_overlap | 43.5% | 35.6% | 48.5% | 42.5% |
| osc lowest high level | 99.4% | 99.4% | 99.3% | 99.4% |
| osc highest low level | 2.4% | 4.0% | 1.6% | 2.2% |
| ring duty at band codes | 49.3 to 51.8% | 49.9 to 53.8% | 49.5 to 51.0% | 48.0 to 49.9% |
| 800 MHz code | (0, 246) | (0, 95) | (3, 134) | (0, 135) |
| fine LSB at that code | 2.21 ps | 2.73 ps | 1.56 ps | 2.64 ps |

Ring levels in the open ring with the final sizes (schematic, scratch decks of the line_tuning ring with ring, tap and x0 saved, folders build/scratch/final-CORNER):

| Code | tt | ss_hot | ff_cold |
|---|---|---|---|
| (0, 0), ring high | 93.0% | 94.8% | 89.6% |
| (0, 128), ring high | 94.8% | 96.1% | 91.9% |
| (0, 255), ring high | 95.6% | 96.5% | 93.1% |
| (1, 128), ring high | 100.6% | 100.8% | 100.0% |
| (0, 255), ring high before | about 88% | about 90% | about 76% |
| coarse 0, ring low | within 0.7% | within 0.3% | within 0.7% |

The last row but one is from the scratch runs that sized the split array.

The model bench at ss_hot with the final sizes (schematic, signoff sim run, folder build/model-ss_hot) fits the injection at (0, 89), where the period after the injected edge is 51.5 ps short, against 258.7 ps at (0, 147) before. Its restart stretch is -10.6 ps (-259.9 ps before). It estimates the injected edge 38.3 ps after the own edge, and its clk_out in lock (model_dj_pp_ps) is 48.8 ps peak to peak, against 241.6 ps before (folder build/model-ss_hot of the branch's ring, overwritten by this run). Cold lock takes 2.02 us at code (0, 89) from every reference phase.

The model bench at every corner with the final sizes (schematic, signoff sim runs, folders build/model-tt, build/model-ss_hot and build/model-ff_cold):

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| injection fit code | (1, 197) | (0, 89) | (3, 135) |
| stretch after the injected edge | -4.1 ps | -51.5 ps | -7.5 ps |
| injected minus own edge | +13.0 ps | +38.3 ps | +68.2 ps |
| model_dj_pp_ps | 26.3 ps | 48.8 ps | 16.4 ps |
| cold_lock_us | 1.89 us | 2.02 us | 2.47 us |

The loop bench at ss_hot with the final sizes (schematic, signoff sim run, folder build/loop-ss_hot) locks at (0, 84) to (0, 86) from the relock start:

| Figure | Final sizes | Last loop run of the branch |
|---|---|---|
| dj_pp_ps | 44.0 ps | 256 ps |
| inj_offset_ps | +27.2 ps | |
| model_error_pct | 47.6% | 33% |
| relock_cycles | 13 | |
| locked | 0 | |
| power_mw | 3.23 mW | |

On transistors the bench's injected period at osc is 20 to 33 ps longer than the frame's other periods, and the own eighth edge lies 43 to 73 ps after the reference edge. Lock was set 13 cycles after the wake and held for 17, but locked is 0 because the own eighth edge was 72.6 ps off the reference edge in locked frame 7, past the bench's 50 ps bound. The loop was not run at tt or ff_cold.

## Open points

The period after the injected edge at ss_hot is still 51.5 ps short in the model fit (about 40 ps in the scratch runs), against the aim of about 10 ps. Ring now reaches the bottom before x0 falls, so the rest comes from the osc ramp. Gate still waits for the tap, so ref_b falls about 180 ps before ring (s106L), and x0 sees the early, slow part of the osc ramp that ref_b starts alone. In k3L x0 fell 201 ps after the injected osc rise, against 231 ps in a free cycle of the same ring (v13L). A slower ref_b halved the stretch (k4) but made the injection delay follow the reference phase against the tap, and the model fit no longer converged. A ring release that does not wait for the tap, or a ref_b edge shaped like the ring edge, is the next step.

The detector was not rebalanced for the lighter ring and tap, and the detector bench was not rerun. The model puts the injected edge 38.3 ps after the own edge at ss_hot and 68.2 ps after it at ff_cold, and the loop measured +27.2 ps at ss_hot. A heavier copy load (h2b) moved the model's figure to +19.1 ps but raised its clk_out jitter to 55.4 ps, and it would move the own eighth edge further from the reference edge, which already fails the loop's 50 ps bound. The balance must be set with the detector bench at every corner.

x0 is now the weakest node at coarse 0, because it drives the 6.30 um pull-down of both NAND3 from the 0.84/0.65 um turn NAND2. It reaches 74.5% of vdd at (0, 0) at ss_hot and 61.0% at ff_cold, and ring reaches 89.6% at (0, 0) at ff_cold. On the 13 and 3 split a wide turn NAND2 (scratch run f2) took x0 to 88% and (0, 0) to 782 ps at ss_hot, but left osc 9.7% above vss at (0, 255), so it was not kept.

Code (0, 0) at ss_hot fell from 1118 to 1010 MHz, which leaves 1% of margin over the 1000 MHz that the drawn line needs. The 800 MHz code is still at coarse 0 at ss_hot and has moved to (0, 246) at tt, 9 LSB from the fine end and inside the 16 LSB at which the search steps coarse. The single units (12 on osc, 3 on ring) were not matched to the segments (10 and 6) by measurement, so the step at a segment carry is unmeasured.

line_steps, the duty bench, the detector bench, noise and the loop at tt and ff_cold were not run on these sizes.
