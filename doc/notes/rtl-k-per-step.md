# K belongs to a coarse step, not to a direction

## Cause

The line_tuning curves at tt (schematic) give a fine range of 535 to 1,260 ps against coarse steps of about 280 ps, with a fine LSB that grows with the code. K therefore changes from one coarse step to the next (linear between the ends of each code), from about 180 between coarse 0 and 1 to about 85 between 4 and 5, and one K learned at one code misses the others by tens of LSB. With a single K, and later with one K for each direction that stayed with its direction, an upward handover just after a downward one across the same step used the wrong value, landed 60 LSB off and timed out (logic bench, model, tt).

## Fix

The logic keeps an upward and a downward K for the code in use. A handover moves the K that it used to the other side, because the step just crossed is now on that side of the new code, and the relearned value is taken for both until the next step is learned. A handover whose window still times out starts a fine-only search at the new coarse code and restarts from there.
