# Loop: lock figure and K code

## Cause

The loop bench set `locked` when lock held for 16 reference cycles, every window was closed by the reference, and the own eighth edge spread less than a tenth of a ring period (125 ps) over the locked frames. A loop could therefore pass with its own edge far from the reference in every frame, and a spread of 125 ps is more than twice the specification's deterministic jitter limit.

The bench also wrote K from the fine code of the band rule (the code farthest from the fine ends) and not from the code that the loop starts at. The two agreed within one fine step at every corner, but K is the coarse step in LSBs of the code where it is used, and the LSB varies over the fine range.

## Fix

`locked` is now 1 only when lock holds for at least 16 reference cycles, every window after lock is closed by the reference, and the own eighth edge (tap fall) lies within the specification's det_jitter limit (50 ps, read from the limits file) of its reference edge in every locked frame. The bench prints the worst frame or the reason for a miss. K is taken at the stored code that the ring wakes at, four fine steps from the model's cold-start lock code.

## Runs

The loop bench with these changes was run with `signoff sim` at tt and ss_hot on a machine shared with other simulations. Both runs set lock (the transient's stop on lock was reached), but neither finished within the bench's 60 minutes, so they gave no figures. The start codes and K were (1, 35) with K 94 at tt and (0, 47) with K 149 at ss_hot.

The tt run was then repeated with the same deck inputs and start (`--preset 1,39,94 --no-model`) outside `signoff sim`, which took 61 minutes of ngspice. The loop set lock 23 reference cycles after the wake and held it for 17, the own eighth edge stayed within 15.0 ps of the reference edge in every locked frame (locked = 1), and dj_pp_ps was 44.5 ps (schematic). The model relock from the same fit and start, run afterwards with the bench's own functions, gave model_error_pct 8.7 and model_dj_pp_ps 68.2 ps over the same 16 frames.
