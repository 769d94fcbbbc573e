# Logic bench: the eighth edge jumps at a handover in lock

## Cause

In the case handover_both_ways the reference is ramped by 2 ps a cycle until the integrator passes an end of the fine range, then back. With the tt line of the logic bench (line_tuning at tt, schematic), the loop hands over from coarse 1 to coarse 0 at fine 0 and lands at fine 176, while the code of coarse 0 with the same period is fine 166. On the way back it hands over from coarse 0 at fine 255 to fine 90 of coarse 1, where 76 continues the line. A step of one fine LSB moves the eighth edge by eight times the LSB (17 to 20 ps at these codes), so the eighth-edge error swings to 140 to 220 ps for the first frames after each handover. The step differs by direction because the fine LSB is not the same at neighbouring coarse codes (2.10 ps at coarse 0 and 2.47 ps at coarse 1 at tt).

The model's tracking assertion (at most 5 LSB in 8 locked decisions) also fires at each handover, because it reads the jump of the fine code as a slew.

## Fix

None is in place. The jump must come within about 3 LSB of the line's own step in each direction to keep the eighth-edge error under 50 ps, so the step must be learned for each direction, not taken from the open-ring counts of the search. The model's assertion must leave out the decision that carries. The case is listed in tests/logic/known_misses.txt until both are mended.
