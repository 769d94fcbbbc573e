# The neighbour search above made a 39% pulse

## Cause

A fine-only search at the neighbouring coarse code starts with fine 128 of that code. At ss_hot (91 MHz, the first four windows withheld) the search of the code above started from the last retry code (0, 80) and loaded (1, 128) at once, going from a 1265 ps to a 1970 ps period, and the model flagged a 633 ps pulse in a 1618 ps cycle. The search also put the new coarse code on its outputs at the start, so it could not see that the ring still ran at coarse 0.

## Fix

A fine-only search keeps the code in use on its outputs until its first trial, and a step to a slower coarse code with a higher fine code goes through fine 0 of the new code first (loaded for 2 cycles with req, then req low for 3 cycles before the trial code). The same case now steps through (1, 0), and the model's pulse assertion stays quiet. There the neighbour above cannot reach the period and the logic raises cal_fail with CAUSE 3 after 129 cycles, as it should. The coarse decisions, all at fine 16, never take this path.
