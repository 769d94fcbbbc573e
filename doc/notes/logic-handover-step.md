# Logic bench: the eighth edge jumps at a handover in lock

## Cause

In the case handover_both_ways the reference is ramped by 2 ps a cycle until the integrator passes an end of the fine range, then back. A handover jumps the fine code by K, the coarse step in fine LSBs. One K was kept for a step, taken from the trial handovers of LEARN at the home code and overwritten at each handover by the K relearned there, for both directions. The fine LSB is not the same at neighbouring coarse codes (2.10 ps at coarse 0 and 2.47 ps at coarse 1 of the tt line), so K depends on where it is measured. At the bottom end of coarse 1 the step to coarse 0 is 166 LSB, at the top end of coarse 0 it is 179, and at the home code it lies in between. The loop landed 10 to 14 LSB from the code that continues the line after each handover, and since a step of one fine LSB moves the eighth edge by eight LSBs of period, the eighth-edge error swung by 140 to 220 ps.

The model's tracking assertion (at most 5 LSB in 8 locked decisions) also fired at each handover, because it read the jump of the fine code as a slew.

## Fix

The assertion now leaves out the decision that carries. The logic keeps two values of K for each step, one for the way up and one for the way down, for the steps on both sides of the code in use and for the last step it left behind. The K relearned after a handover replaces only the value of the direction just crossed, so the next crossing that way lands on the line.

This is not enough for the first crossing each way, which still uses the K that LEARN measured at the home code. In the logic bench run of 2026-12-22 (tt line, tt delays), LEARN took K = 176 at fine 61 of coarse 1. The first crossing down landed at fine 175 of coarse 0 where 166 continues the line (117 ps of eighth-edge spread), and the first crossing up landed at fine 80 of coarse 1 where 76 does (79 ps). To keep the spread under 50 ps both must land within about 1.5 LSB, because each LSB adds 17 to 20 ps and the spread is about 20 ps without a handover. K at the fine end follows from K at home and the LSB ratio of the two codes, but a locked loop runs every code at the one period that the reference sets, and the open-ring counts of the search resolve one ring period in 128, so neither measures that ratio to the one percent or so needed. None is in place for the first crossing, and the case stays a listed miss in the logic bench.
