# Take-back landing point delayed lock at F = 3

## Cause

The first version of bb_integrator took back the whole steps in flight at the first sign change and kept the fraction at zero, so the accumulator landed on the lower end of a code. At F = 3 (1/8 LSB a decision) the loop then needed up to eight decisions to leave that code. From -4 LSB with the target at 128.25 or 128.5, lock set at reference cycle 26, past the limit of 24.

## Fix

The take-back now lands in the middle of the code (fraction 0.5). The same cases lock at cycle 13, and every case with F from 1 to 3 locks between cycles 12 and 20.
