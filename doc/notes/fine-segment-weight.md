# Fine stage: segment weight on the drawn line

## Cause

The fine code's low four bits switch single units and its high four bits switch segments that must each weigh sixteen units. On the extracted line a segment weighed about 21 units, because the wires of its switch, its load device and their joined open diffusions add to its switched load and a single unit has almost none. Each step from 16k+15 to 16k+16 was therefore about five units long. Open-ring periods at coarse 1 at tt (extracted line, other blocks schematic, line_tuning's deck, 2026-12-24):

| Step of the fine code | 30 to 31 | 31 to 32 | 32 to 33 | 46 to 47 | 47 to 48 | 48 to 49 |
|---|---|---|---|---|---|---|
| Period step, before | 1.79 | 10.67 | 2.03 | 1.76 | 10.69 | 2.03 ps |
| Period step, after | 2.32 | 2.40 | 2.69 | 2.30 | 2.48 | 2.68 ps |

At the eighth edge a segment boundary moved the own edge by 81 to 85 ps at tt against about 16 ps for any other step. The transistor relock at tt in the loop bench crossed fine 48 with a jump of 86 ps in the own edge (own edge +38 ps, then −48 ps), and the model, whose fine line is fitted at a few codes, spreads that step over the segment and starts its first frames after the wake up to 139 ps late against 74 to 86 ps on transistors. A lock code at a boundary would make a limit cycle of about 80 ps.

## Attempt: single units widened by 1.3

The single units were widened by 1.3, from 0.50 to 0.65 um on osc and from 0.42 to 0.55 um on ring and tap, in the schematic and the layout script, with the segments kept, so that every step of the fine code was about one unit and the whole fine range stayed the same. The line passed DRC, LVS and its own rows (signoff/dcdl.toml), line_tuning gave range_high 1194, 875 and 1643 MHz and coarse_overlap 36.1, 30.8 and 38.6% at tt, ss_hot and ff_cold, duty at ss_hot stayed 48.8 to 52.7%, and the period steps at coarse 1 at tt are the second row of the table above.

## Loop with the attempt

`signoff sim` of the loop bench (two-run form) at each corner with the attempt and the model bench's fit at the search's coarse code (2026-12-24, commit c610353, extracted line, other blocks schematic; the clean-clone CI run of commit 2d14d7e gave the same figures):

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| model_error_pct over 10 cycles | 18.1 | 43.3 | 15.5% |
| relock_cycles, model | 18 | 18 | 17 |
| dj_pp_ps, model | 24.8 | 49.3 | 13.3 ps |
| fine code over the transistor run | 49 to 45 | 37 to 29 | 66 to 62 |
| own edge's error, largest to last | 112 to 1 | 275 to 172 | 91 to 6 ps |

At ss_hot a step within a segment became 3.0 ps of period at coarse 0 against about 2.3 ps before, so the start four fine steps above lock is 30% further off in frequency. In the transistor run the own edge then came so late that for six frames the injected edge waited for the ring, although the injected flag was set in every frame (osc rose 306 to 512 ps after the reference edge against 306 to 360 ps before the attempt), so the phase was not cleared and the error grew from 169 to 275 ps before the code had gone far enough to pull it back. The model's settling run shows no such frames, which is why model_error_pct at ss_hot rose from 15.2% to 43.3%.

The one run at ss_hot on transistors (`make loop-one-ss_hot` through signoff sim, 2026-12-24, same commit) then relocked after 23 cycles with dj_pp_ps 57.2 ps and the own edge spreading 45.0 ps over the locked frames, so locked was 0 and det_jitter was missed, against relock 17 and dj_pp_ps 44.5 ps on the line before the attempt (clean-clone CI run of commit de66b0f). The model's settling run of the two-run form gave 49.3 ps there, under the limit, so only the one run showed the miss. The uniform step is the average of the old line's small steps and its boundary jumps, and inside a segment it is 1.3 times the old step, so every dither step in lock grows by that much.

## State

The attempt was taken back, so the line is again the one of the CI run of commit de66b0f, whose segments weigh about 21 units. Its lock code at 100 MHz sits inside a segment at every corner, so its locked jitter is met there, but a reference at which the lock code falls on a segment boundary gives a limit cycle across a five-unit step, and the relock from four steps off crosses one at tt. Uniform steps at the present range need a smaller unit and segment together, with more segments or the fraction of a unit inside the frame, so that the dither stays small. Not mended yet.
