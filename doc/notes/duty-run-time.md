# Duty bench: run time of one mismatch sample

## Cause

The duty bench runs once for every corner and mismatch sample, 30 times in CI. Its first cut sized each search run from the generous period guess of line_tuning (5.5 guessed periods, 120 steps a guessed period) and measured 8 cycles at 250 steps a period at the end. With the kit's mismatch models each run was several times slower than without them, and one sample at ff_cold took 170 s of one core, with seven ngspice runs.

## Fix

Each search run is now sized from a period already measured (1.6 times the slowest period of the previous coarse code, 1.15 times the slow end of the fine bracket), and the last run measures six cycles at 100 steps a period after two periods of settling. In the ten-sample runs through signoff sim (schematic, on a machine shared with other simulations) one sample took 45 to 74 s at tt, 47 to 60 s at ss_hot and 77 to 115 s at ff_cold.

The search and the last run share one ngspice process, driven through its pipe mode, so the kit's models are read once and the code is found and measured on the same mismatch draw by construction.
