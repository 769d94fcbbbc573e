# LEARN's downward trial missed its window without a downward estimate

## Cause

The search no longer counts the code below only to estimate K, so the first downward K is the upward estimate of the step above. K changes fast at the low codes: on the tt line the step from coarse 0 to 1 is about 177 LSB at fine 60, and the search's estimate was 112. The downward trial of LEARN landed at (0, 172) where (0, 237) has the home period, its first own edge came more than 0.4 T early, and the window timed out. The trial was dropped, and the first handover down in service jumped by 112.

## Fix

A LEARN trial whose window times out now searches the fine code at the neighbour code with the ring open (3 fine decisions, coarse kept), restarts there, walks until it settles and takes K from the settled codes. Only a second timeout drops the trial. In the logic bench this learned the downward K at tt (177 at 100 MHz) and ss_hot (175 at 75 MHz), at a cost of about 0.9 µs at 75 MHz. Cold lock stayed within 3.47 µs at every corner and reference rate.
