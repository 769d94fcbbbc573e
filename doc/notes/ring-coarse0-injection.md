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
| gate driver | ref_n pmos next to the output, 7.56 um, stop pmos 7.56 um, tap pmos kept at 2.52 um | the internal node is high before the reference edge, and the tap load is unchanged (gate no longer waits for the tap, note "Window: a late own edge passed the injection at ss and -40 °C") |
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

## Detector balance and the loop at every corner

### Model and bench fixes

The loop at ss_hot above locked at (0, 84) to (0, 85) while the model fitted in the same run put lock at (0, 89), so the model's relock walked four fine steps that the transistors did not, and model_error_pct was 47.6%. The open-ring decks of line_tuning and the model lacked the wires that mdll_core adds on osc, ring and gate (5 um each), which slow the ring by about four fine steps at ss_hot. Those decks now carry the core's wires. At ff_cold a second error remained: line_tuning's time step followed an upper guess of the period, 23 ps at (3, 128), which made that code 1245.4 ps against 1239.6 ps with the loop's 10 ps step and 1237.8 ps with 2 ps (scratch runs of the line_tuning deck, folder build/scratch/step). The step is now capped at 10 ps.

The model's detector deck now sets the fine loads to the code nearest 1250 ps, because the tap carries a copy of the ring's share. The detector bench finds that code itself at its own corner (band code nearest 1250 ps at fine 128, then the fine code by secants) and prints threshold_ps, the tap fall minus the ref_buf rise where early changes.

### Detector bench

Detector bench, schematic, nominal devices, signoff sim runs at the bench's own code: (1, 193) at tt, (0, 83) at ss_hot and (3, 137) at ff_cold. Offset is the injected minus the own osc edge where early changes, threshold the own tap edge minus ref_buf there.

| Copy load | Offset tt / ss_hot / ff_cold | Threshold tt / ss_hot / ff_cold | Folders |
|---|---|---|---|
| b0: the first balance (2.10 um top device, 10 um ref_b wire, 5 um tap wire) | -16.0 / +19.2 / -6.3 ps | 34.4 / 74.0 / 29.0 ps | build/bbpd/b0-CORNER |
| d1: b0 less the top device and the tap wire | +6.1 / +36.9 / not run | 7.6 / 40.7 / not run | build/tree-d1/build/bbpd/CORNER |
| d2: d1 with 5 um of ref_b wire | not run / +41.4 / not run | not run / 34.3 / not run | build/tree-d2/build/bbpd/ss_hot |
| d3: b0 with a 1.05 um top device and no tap wire | +1.3 / +32.1 / +6.8 ps | 13.0 / 48.0 / 10.3 ps | build/tree-d3/build/bbpd/CORNER |

With ten mismatch samples at ss_hot (seeds 1 to 10, d3, folder build/bbpd/d3-ss_hot-mismatch) the offset spread from +23.0 to +37.8 ps (sigma 5.6 ps) and the threshold from 46.4 to 60.6 ps (sigma 4.9 ps). Mismatch runs at tt and ff_cold were not made. The bench at the old fixed code (1, 40) gave +16.8, +22.9 and +11.4 ps for b0 (build/bbpd/CORNER).

The bench does not predict the loop's threshold closely. In the loop the threshold moved by 36 to 98% of the bench's shift, and at tt the loop's search settles at coarse 2 where the bench takes coarse 1.

### Loop runs

Loop bench, schematic, signoff sim runs. X is the own tap edge minus ref_buf in the locked (or last) frames, and the codes are those of the limit cycle.

| Run | Corner | Codes | X | locked | relock | dj_pp_ps | inj_offset_ps | model_error_pct | Folder |
|---|---|---|---|---|---|---|---|---|---|
| b0, model decks without core wires | tt | (2, 51) to (2, 52) | 29 to 48 ps | 1 | 19 | 17.9 | +18.5 | 16.5 | build/loop-tt |
| b0, model decks without core wires | ff_cold | (3, 136) to (3, 137) | 8 to 21 ps | 1 | 25 | 20.1 | +1.5 | 12.3 | build/loop-ff_cold |
| d3 | ss_hot | (0, 83) to (0, 84) | 22 to 43 ps | 1 | 23 | 25.6 | +39.7 | 10.1 | build/loop-ss_hot |
| d1 | ss_hot | (0, 83) to (0, 84) | 22 to 43 ps | 1 | 22 | 25.6 | +39.7 | 7.2 | build/tree-d1/build/loop-ss_hot |
| d3 | tt | (2, 50) to (2, 52) | 12 to 47 ps | 0 | | 34.3 | | 11.4 | build/loop-d3-tt |
| d3, step not capped | ff_cold | (3, 135) to (3, 137) | -4 to 21 ps | 0 | 28 | 24.8 | +5.5 | 16.5 | build/loop-d3-ff_cold |
| d4: no load on the copy but a 1 um stub, step not capped | tt | (2, 49) to (2, 50) | -4 to 12 ps | 1 | 26 | 35.5 | +47.7 | 10.8 | build/loop-d4-tt |
| d4, step not capped | ss_hot | (0, 82) to (0, 83) | 2 to 24 ps | 1 | 16 | 36.4 | +51.2 | 5.3 | build/loop-d4-ss_hot |
| d4 | ff_cold | (3, 134) to (3, 136) | -16 to 8 ps | 1 | 23 | 23.4 | +14.9 | 4.0 | build/loop-d4-ff_cold |
| d4 | tt | (2, 49) to (2, 50) | -4 to 12 ps | 1 | 24 | 35.5 | +47.7 | 9.2 | build/loop-d4s-tt |
| d4 | ss_hot | (0, 82) to (0, 83) | 2 to 24 ps | 1 | 16 | 36.4 | +51.2 | 5.2 | build/loop-d4s-ss_hot |

Power was 3.41, 3.23 and 3.86 mW at tt, ss_hot and ff_cold, and the codes were kept in every run. The loop at ss_hot now locks, with 7 ps of margin to the 50 ps bound, because the own tap edge is held about 20 ps earlier and the injected edge about 20 ps later, where ring has time to fall: the period after the injected edge is 41 ps short at (0, 83) against 48 ps at (0, 84).

At tt and ff_cold d3 put the threshold on the own edge of one code, (2, 51) at 29.3 ps and (3, 136) at 8.3 ps. The loop then cycles over three codes instead of two, the sign of the decision changes only once in about ten cycles, and the lock rule (two sign changes in a window of eight decisions) never sets lock at tt and sets it too late at ff_cold. The b0 threshold lay between two codes at both corners. Which case a balance gives depends on where the threshold falls against the own edges of the codes, about 17 ps apart at tt, 20 ps at ss_hot and 12 ps at ff_cold, so it also moves with the reference frequency and with mismatch (sigma about 5 ps).

d4 takes every load but a 1 um stub off the copy. It puts the threshold between two codes at tt and ss_hot and holds the own tap edge within 24 ps of ref_buf at every corner, so the loop locks at all three. At ff_cold it still cycles over three codes, but lock was set after 23 cycles. Its injected edge is later than d3's, about 40 ps at tt and 40 to 50 ps at ss_hot against a stretch of 15 and 41 ps, so clk_out's error is larger (35.5 and 36.4 ps against 17.9 and 25.6 ps). Its relock at tt took 26 cycles when the model was fitted without the step cap, which put lock two codes low, so the wake walked seven fine steps instead of four. With the cap the model put lock at (2, 49) and relock took 24 cycles, exactly the limit.

### Final tree

The tree with d4 and the step cap was run through every bench that main meets (schematic, signoff sim runs, folders named in the table, the loop rows from the d4 runs with the step cap).

| Row | tt | ss_hot | ff_cold | Folders |
|---|---|---|---|---|
| range_low, f_min_mhz | 196.1 MHz | 142.1 MHz | 266.5 MHz | build/lt2-CORNER |
| range_high, f_max_mhz | 1398.0 MHz | 996.3 MHz | 1974.7 MHz | build/lt2-CORNER |
| coarse_overlap | 43.7% | 35.6% | 50.1% | build/lt2-CORNER |
| osc lowest high, highest low level | 99.4%, 2.3% | 99.4%, 3.9% | 99.3%, 1.6% | build/lt2-CORNER |
| min_pulse | 46.7% | 45.3% | 48.0% | build/ls-CORNER |
| cold_lock | 1.85 us | 2.09 us | 1.80 us | build/model2-CORNER |
| track_bandwidth | 0.070 | 0.069 | 0.070 | build/model2-CORNER |
| locked | 1 | 1 | 1 | build/loop-d4s-tt, build/loop-d4s-ss_hot, build/loop-d4-ff_cold |
| relock | 24 | 16 | 23 | same |
| codes_kept | 1 | 1 | 1 | same |
| det_jitter | 35.5 ps | 36.4 ps | 23.4 ps | same |
| power | 3.41 mW | 3.23 mW | 3.86 mW | same |
| model_agreement | 9.2% | 5.2% | 4.0% | same |
| random_jitter (estimate) | 0.70 ps | 0.83 ps | 0.79 ps | build/noise-CORNER |
| duty_low, duty_high, ten mismatch samples | 52.4 to 54.8% | 53.3 to 55.8% | 50.3 to 52.0% | build/duty-CORNER |

line_steps ran before the detector change, which it does not include. The duty of clk_out now lies above 50% at every corner, and at ss_hot two of the ten samples pass the 55% limit. Code (0, 0) at ss_hot is 996 MHz with the core's wires, below the 1000 MHz that the plan keeps for the drawn line.

### Injected period against the lock bound

The issue aims at an injected period within 5 ps of the others at every corner. In every loop run the own tap edge offset X and the injected-minus-own edge e at osc move against each other as the code steps, and their sum is set by the circuit: about 55 ps at tt, 70 to 85 ps at ss_hot and 15 ps at ff_cold. The sum is one reference NAND3 delay plus the output NAND2's faster response to ref_b than to ring. An injected period equal to the others therefore needs X of about 55 ps at tt and 90 ps or more at ss_hot, past the loop bench's 50 ps bound on X, so no detector balance can meet both. Note also that with a period after the injected edge that is s short, clk_out's peak-to-peak error over a frame is smallest near e = s, not near e = 0, which is why d3 at ss_hot (e about 40 ps, s about 41 to 48 ps) gave 25.6 ps against 44.0 ps for the first balance (e 13 to 26 ps).

## Open points

The period after the injected edge at ss_hot is still 51.5 ps short in the model fit (about 40 ps in the scratch runs), against the aim of about 10 ps. Ring now reaches the bottom before x0 falls, so the rest comes from the osc ramp. Gate still waits for the tap, so ref_b falls about 180 ps before ring (s106L), and x0 sees the early, slow part of the osc ramp that ref_b starts alone. In k3L x0 fell 201 ps after the injected osc rise, against 231 ps in a free cycle of the same ring (v13L). A slower ref_b halved the stretch (k4) but made the injection delay follow the reference phase against the tap, and the model fit no longer converged. A ring release that does not wait for the tap, or a ref_b edge shaped like the ring edge, is the next step. The first of these is now built, for the fault of the note "Window: a late own edge passed the injection at ss and -40 °C".

The detector balance is set by the loop runs above and not by the detector bench, whose threshold moves by only 36 to 98% as much in the loop. Where the threshold falls against the own edges of the codes decides whether the loop cycles over two or three codes, and the lock rule sets lock late or never on three. That depends on the reference frequency and on mismatch as well, so a lock rule that accepts a three-code cycle, or the frame-dithered fraction that shrinks the code step, is needed before the balance can be called robust.

x0 is now the weakest node at coarse 0, because it drives the 6.30 um pull-down of both NAND3 from the 0.84/0.65 um turn NAND2. It reaches 74.5% of vdd at (0, 0) at ss_hot and 61.0% at ff_cold, and ring reaches 89.6% at (0, 0) at ff_cold. On the 13 and 3 split a wide turn NAND2 (scratch run f2) took x0 to 88% and (0, 0) to 782 ps at ss_hot, but left osc 9.7% above vss at (0, 255), so it was not kept.

Code (0, 0) at ss_hot fell from 1118 to 1010 MHz, which leaves 1% of margin over the 1000 MHz that the drawn line needs. The 800 MHz code is still at coarse 0 at ss_hot and has moved to (0, 246) at tt, 9 LSB from the fine end and inside the 16 LSB at which the search steps coarse. The single units (12 on osc, 3 on ring) were not matched to the segments (10 and 6) by measurement, so the step at a segment carry is unmeasured.

Which benches were run on the final tree, and with what result, is listed at the end of the section on the detector balance.
