# Fine loads split between osc and ring

## Cause

The whole fine array sat on osc, behind the multiplexer's output NAND2, which the 1.26 um return NAND3 drives in turn. At coarse 0 the ring is three gates long (osc, x0, ring), so each node has only two gate delays after its own mid-rail crossing before it is pulled back. With the whole fine load on osc, osc turned back mid-ramp (0.30 to 1.36 V at (0, 64) at ss_hot), its units only counted for a third of their load, and the 510 off switches held (0, 0) at 962 MHz at ss_hot. This was the cause of the two ring shapes in alternate frames, the duty misses and the missing range margin for the drawn line.

## Fix

The fine loads now sit on the two nodes that every code passes, osc and ring, and the tap replica carries a copy of the ring share, so the detector still sees the ring's own edge.

| Part | Size | Reason |
|---|---|---|
| fine unit | one low-Vt nmos switch, 0.42/0.15 um, far drain open | smallest load that the kit offers; on a node that swings fully it moves the period by about 2.2 ps at tt |
| unit placement | f0, f2 .. f14 on ring (and tap), f1 .. f13 on osc | a unit split over two switches would double the step |
| segment | 9 units on ring (and tap), 7 on osc | a unit on osc slows the osc rise, which sets the low time, and one on ring slows the ring rise, which sets the high time; one on osc moves the period about 1.3 times as much, so the 7 to 9 split keeps the ring duty level over the fine code |
| segment share | switch narrower than the units it stands for, with a gate-high nmos on its far drain | cuts the off drain on osc and ring to about a third of sixteen unit switches, with the same C(V) as a unit channel |
| return NAND3 and tap NAND3 | 2.52 um, from 1.26 um | pulls ring through its share of the fine loads |
| element 1 return NAND2 | 1.68/1.30 um, twice the lattice NAND2 | r1 drives the input pair of both NAND3 |
| multiplexer output NAND2 | pmos 4.20 um, nmos stacks 2.10 um | takes osc within 2% of each rail at every band code, and balances the osc rise against the ring rise |

There are no bit inverters in the array any more, because every switch is an nmos whose gate is the code bit.

## Results

line_tuning, schematic, signoff sim runs of 2026-12-22:

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| code (0, 0), f_code0_mhz | 1570 MHz | 1118 MHz | 2207 MHz |
| range_low, f_min_mhz | 179 MHz | 135 MHz | 243 MHz |
| coarse_overlap | 48.4% | 42.5% | 52.5% |
| osc lowest high level, osc_high_min_pct | 99.5% at (0, 255) | 99.4% at (0, 255) | 99.5% at (0, 255) |
| osc highest low level, osc_low_max_pct | 1.3% at (0, 255) | 2.2% at (0, 255) | 1.4% at (0, 255) |
| ring duty at band codes | 48.1 to 49.9% | 48.0 to 49.9% | 49.4 to 49.9% |
| 800 MHz code | (1, 193) | (0, 135) | (3, 140) |
| fine LSB at that code | 2.11 ps | 2.64 ps | |

The tt and ss_hot columns come from complete runs (folders build/lt2-tt and build/lt2-ss_hot). Both ff_cold runs stopped at the bench's 30-minute limit on a machine loaded by other simulations, the first with one code, (0, 128), that did not finish in nine minutes, and the second (build/lt3-ff_cold) after 43 of its 47 codes. Its ff_cold column is read from those 43 waves with the bench's own functions, without (3, 192) and (4, 64) to (4, 192), so it is not a sign-off figure. A scratch run of (0, 0), (0, 255), (0, 64) and (0, 128) in that order at ff_cold finished in two minutes, so the stall was not reproduced. The period guess that sizes each run was then cut to at least 10% above the ss_hot periods of this ring, which shortens the runs by about a fifth.

The duty bench (ten mismatch samples a corner, schematic, signoff sim runs of 2026-12-22, folders build/duty2-tt and build/duty2-ss_hot) now gives clk_out duty of 48.0 to 49.8% at tt and 47.7 to 50.8% at ss_hot, and 50.4 to 52.2% in the four ff_cold samples that finished before the run was stopped (build/duty2-ff_cold), against 41.1 to 58.2% and 35.3 to 54.5% with the whole fine array on osc. The ring buffer was not changed: with osc swinging from rail to rail its edges are fast enough that its threshold offsets no longer move the duty by more than about 1.5 points (ringbuf minus osc, 47.9 to 49.9% at tt). Every tt sample gave a steady period.

## Runs that did not finish

The machine was shared with other simulations (load average about 10 on 8 cores), and several runs of this ring stopped at their benches' time limits, so their rows have no figure on this ring yet:

| Bench and corner | What happened |
|---|---|
| line_steps at tt and ss_hot | stopped at 20 minutes; the larger overlap puts three coarse steps in the band at tt, each a transient of about 6 minutes; the first step gave a shortest pulse of 48.0% (osc) and 49.2% (rclk) at tt, and 48.5% and 46.8% at ss_hot |
| loop at tt | stopped at 60 minutes, 13.5 minutes of block fits and the rest in the transistor loop, which started at the model's lock code (2, 73) |
| loop at ss_hot and ff_cold | the first runs stopped in the block fits (a detector decision 12 ps on the wrong side of the threshold at ss_hot, with the fine loads at fine 128 on the model's detector tap, and no fine span measured at coarse 3 at ff_cold, where 800 MHz lies); both were mended in the model bench, and the reruns were stopped because they could not end in time |
| model, noise | not run on this ring |

## Open points

Ring itself does not reach its top rail at coarse 0: it swings to about 88% of vdd at tt, 90% at ss_hot and 76% at ff_cold at (0, 255) in the scratch runs that sized the array, because at coarse 0 the NAND3 pull-up works against the ring share and the rest of the three-gate loop is short. From coarse 1 on it reaches 96% or more. A stronger NAND3 pull-up (3.36 um) took ring to 96% at ss_hot in the same scratch runs but skewed the ring duty to 44% at (0, 255), so it would need a larger share of each segment on ring as well.

The split and the return NAND3 were later changed so that ring falls in time after an injected edge at coarse 0 (segments of 10 units on osc and 6 on ring, a 6.30 um NAND3 pull-down). The note on the ring fall after an injected edge gives the sizes and runs, so the table above describes the earlier ring.

A unit loads one node, so an odd fine code loads osc and ring one unit apart (about 0.2% of the period at (0, 1) at tt). Each unit's switch mostly loads the rising edge of its own node, and the pairing of nodes is what loads the two osc edges alike.
