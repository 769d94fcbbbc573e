# Loop bench: relative run folder

## Cause

`make test-r6` runs `bench/loop.py --keep build/test-r6`. The bench wrote its deck into that folder and started ngspice there (its working folder is the run folder), but passed the deck by the relative path `build/test-r6/loop.sp`, which does not exist from inside the folder. In a CI trial on a clean clone the R6 test therefore failed with "build/test-r6/loop.sp: No such file", before any simulation. Runs through signoff, whose folder is absolute, were not affected.

## Fix

The bench resolves the run folder to an absolute path before it writes the deck, so every path that it hands to ngspice is absolute. In the CI run of 2026-12-21 on a clean clone the R6 test printed ring_runs = 1 and passed.
