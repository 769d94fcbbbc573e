# Logic bench: K at the fine end

## Cause

The handover cases ramp the reference at the tt, ss_hot and ff_cold lines until the fine code passes an end, then back. LEARN used to settle at both neighbours of the home code, but every code then runs at the one period that the reference sets, so K came from the home code and not from the fine end where a crossing happens. The line of the logic bench is straight within each coarse code, with an LSB that grows from code to code (1.19 times from coarse 0 to 1 at ss_hot, 1.22 from 1 to 2 at ff_cold), so K at the end differs from K at home by (r − 1) LSB for each fine code between them. In the logic bench run of 2026-12-22 (model, Icarus) the first crossings landed 3 and 10 LSB off at tt, moved the eighth edge by about 440 ps at ss_hot, and at ff_cold, where coarse 1 cannot reach the home period, the way back up landed 50 LSB slow and lost the window.

A landing must be within about 1.5 LSB, because each LSB adds 17 to 28 ps to the eighth-edge error and the spread is already about 20 ps without a handover. A trial in lock is judged like any other frame, so K cannot be found there by trial and error, and it must be known before lock.

## Attempts

Every figure below is from the logic bench (the logic around the real-number model, Icarus, each line with its own corner's block delays). The first attempt was made on an earlier release, the others in runs of 2026-12-23.

1. Whole-LSB steps after a handover in lock, to walk a bad landing back quickly. The model's tracking assertion fired (7 LSB in 8 locked decisions against at most 5) at ff_cold, because the digital tracking bandwidth must stay under a tenth of the reference. Taken out.
2. Mixed trials in LEARN, switched in at once. The code alternates every reference cycle between a trial code and a fixed code, so each frame holds four periods of each and the walk settles where the two periods straddle the home period. With the fixed code on the home code mirrored about the home fine code, a trial on the neighbour finds the neighbour code that matches the home code at its fine end, a period that the loop never runs at. The first frame of a trial held four periods of the home code and four of the trial code, 969 ps early at tt, so the window timed out and the trial was dropped. tt spread 373 ps after the first crossing with lock lost on the second leg, ff_cold lost lock (run folder build/t1).
3. The same with a ramp in and out: four cycles on the home code alone, mirrored about the home fine code, widen the pair to its full width before the neighbour code takes its place. The trials settled, and ff_cold passed. At tt the first crossing landed 1.8 LSB off (K = 164 against 165.8), a spread of 50.3 ps (build/r2), because the settled codes of the walk are off by up to one LSB and the mirror doubles the error of the home code.
4. The settled code averaged over eight decisions of 2^-F steps, for the home code and for each trial, and K taken in eighths of an LSB. tt passed with K = 166 and 180 against 165.8 and 179.2. With the pair up to 80 home LSBs wide, cold_lock_tt_91 raised the model's pulse assertion (a 521 ps low phase in a 1304 ps cycle), because the search's K put the first trial code 57 LSB off and the pair's periods moved apart by a ratio of 1.5 (build/r3).
5. The pair limited to 64 home LSBs either side. Every case passes but handover_both_ways_ss_hot (build/r4). The trials toward the nearer end now run first, so the division that carries K to the end overlaps the far neighbour's trial (build/r5, same results).
6. Guesses of both mixed trials that fall up to 16 codes outside their range clamped into it, so that more trials run. Cold lock grew to 3573 ns at ff_cold and 75 MHz, and the ss_hot case run at 91 MHz outside the bench got worse (build/r8). Taken out.
7. Only the guess of the neighbour's-end trial clamped, that trial stopped when its home code walks more than 72 LSB out, and the division that carries K to the end left to finish in TRACK, so that LEARN no longer waits 24 cycles for it when no far trial runs. The ff_cold line, run at 75 MHz outside the bench, now passes the handover case too, and cold lock at tt and 75 MHz fell from 3479 to 3266 ns. A first try of the last part wrote the carried K through a continuous assignment of a function without arguments, which Icarus evaluates only once, so K was never carried and ff_cold failed with 95.6 ps (build/r10). Computed in the clocked block, every case passes but handover_both_ways_ss_hot (build/r11).
8. When the neighbour's end lies past the pair's limit, a plain trial settles on the neighbour at the home period instead, and a second job of the divider finds on the line through that pair and the near trial's pair where the way back lands. Run outside the bench, tt then passed at 83 MHz and ff_cold at 83 and 91 MHz, where the return had spread the eighth-edge error by 313, 174 and 188 ps. Cold lock grew by 0.27 to 0.35 µs in the five cold_lock cases where the plain trial runs, and synthesis grew to 14,204 cells (build/r12, build/r13).
9. Both jobs of the divider in eighths of an LSB, with the near trial's pair kept where the mixed trial placed it on the home code, not rounded. Outside the bench at 98 MHz the ff_cold return had landed 2 LSB off (59.8 ps), because the way back was carried 140 LSB from a base of 31. It now passes, and synthesis grew to 14,862 cells (build/r14).

## Fix

LEARN first averages the home code, then runs two trials toward the nearer fine end that has a coarse code beyond it, then the plain trial at the other neighbour.

| Trial | Code walked | Fixed code | Gives |
|---|---|---|---|
| near end, mixed | neighbour | home code mirrored about the home fine code, at most 64 LSBs out | K where the neighbour matches the home code near its end |
| neighbour's end, mixed | home code | neighbour at its end facing the home code (fine 255 below, 0 above) | K of the way back over the step |
| neighbour's end, plain, when the mixed one cannot start | neighbour | none | a second pair at the home code |
| far | far neighbour | none | K at the home code, as before |

A serial multiply and division of 33 cycles, in eighths of an LSB, carry the near trial's K to the fine end on the line through its pair and the second pair, and after a plain second trial a second run finds on the same line where the way back lands. They run during the far trial or the first decisions of TRACK. The near end's K is used for the first crossing and the way back's K for the return, which the existing bookkeeping of K per direction already carries.

In the logic bench run of 2026-12-23 through signoff sim (model, Icarus, build/logic), the first crossing at tt landed on 166 where 165.8 continues the line and the return on 180 where 179.2 does. The eighth-edge error spread 16.8 ps after the first crossing, 33.1 ps over the second leg and 19.7 ps after the return. At ff_cold K was 119 at the bottom of coarse 2 (120.4 continues the line) and 144 for the return (144.4), with spreads of 27.3, 23.1 and 16.6 ps. The bench counts 3 failed checks, all in handover_both_ways_ss_hot. Cold lock on the 15 cold_lock cases took 1.94 to 3.57 µs, against 1.80 to 3.47 µs before, the slowest at ff_cold and 75 MHz, where all three trials run. Synthesis of the logic grew from 10,110 to 14,862 cells (make rtl-synth).

## Open

At ss_hot the 100 MHz home code is (0, 68), where the loop runs near 1230 ps, and the fastest code of coarse 1 is 1522.3 ps. A frame with four periods of coarse 1 and four of (0, 0) is at least 393 ps late, so no trial at the home period, plain or mixed, reaches coarse 1. The crossing up uses the search's estimate of K = 166 and lands at (1, 90) where 73 continues the line. The case ramps the reference to 14.42 ns (69.4 MHz) before that crossing, 44% past the home period, and handover_both_ways_ss_hot stays a listed miss.

The case runs at 100 MHz only. Run at 75, 83, 91 and 98 MHz (the case's testbench with another +ref_mhz, not part of the bench), tt and ff_cold passed at every rate and ss_hot at 75 MHz only. At 98 MHz coarse 1 is out of reach as at 100 MHz, and at 83 and 91 MHz the ramp alone spread the eighth-edge error by 51.6 and 50.5 ps before any crossing, because one whole LSB of coarse 1 moves the eighth edge by 28 ps on the ss_hot line.

The mirror assumes that the home code's period is straight in the fine code over the pair's width, and the line through two pairs assumes the same of both codes. The lines of the logic bench are straight within each code, so the bench cannot show the error. The design review measured an LSB that varies 2.4 times across the fine range of the transistor line, so on transistors the mirrored code and the carried K will be off by the line's curvature. No transistor run of LEARN has been made to size it.
