# Loop: lock figure and K code

## Cause

The loop bench set `locked` when lock held for 16 reference cycles, every window was closed by the reference, and the own eighth edge spread less than a tenth of a ring period (125 ps) over the locked frames. A loop could therefore pass with its own edge far from the reference in every frame, and a spread of 125 ps is more than twice the specification's deterministic jitter limit.

The bench also wrote K from the fine code of the band rule (the code farthest from the fine ends) and not from the code that the loop starts at. The two agreed within one fine step at every corner, but K is the coarse step in LSBs of the code where it is used, and the LSB varies over the fine range.

## Fix

`locked` is now 1 only when lock holds for at least 16 reference cycles, every window after lock is closed by the reference, and the own eighth edge (tap fall) lies within the specification's det_jitter limit (50 ps, read from the limits file) of its reference edge in every locked frame. The bench prints the worst frame or the reason for a miss. K is taken at the stored code that the ring wakes at, four fine steps from the model's cold-start lock code.
