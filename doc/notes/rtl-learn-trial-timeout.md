# A LEARN trial that timed out sent the loop back to the search for ever

## Cause

In the logic bench around the model at tt (line from line_tuning at tt, schematic), the search ended at (1, 72) with K = 117, the step from coarse 1 to 2. LEARN settled at fine 49 and tried coarse 0 at fine 49 + 117 = 166. The model line needs about fine 220 there (linear between the ends of coarse 0), because its coarse step from 0 to 1 is larger and its fine LSB is smaller, so the ring ran at 1,091 ps against about 1,208 ps. The window timed out, and the restart rule for stale codes took it for a failed start and ran the search again, which found the same code, and so on. No cold-lock case locked.

## Fix

The search now also counts (c - 1, 16) and (c - 1, 128) and estimates the downward K from them (166 against about 168 from the line's end points), so the down trial lands within the window. A trial whose window still times out is no longer a failed start: the logic restores the home code, lets the open ring run 3 cycles so st_retime loads it, stops, restarts through REF_LOST and goes on with the other neighbour. A timeout in a trial does not set lol. With both changes every cold-lock case of the logic bench locks (3.56 to 3.65 µs at 100 MHz at tt and ff_cold, 2.77 µs at ss_hot, model).
