# Loop lock code at tt

## Cause

The first transistor loops at tt started from the lock code (0, 232) that line_tuning gives for 800 MHz. At that code the multiplexer's output NAND drives almost the whole fine load, and osc swings only 0.47 to 1.11 V (window bench, tt, schematic). The injected edge then moves with the ring's phase, because it depends on how far osc had fallen.

The next run started from (1, 68). That code came from a straight line between the two ends of coarse code 1 in line_tuning, but the period grows faster than linearly with the fine code, and the ring ran at 1341 ps (loop bench, tt, schematic). Every eighth own edge came over half a period after the reference edge, the window opened with ref already high, and each frame lost a whole reference period. The detector then read the held ring as early, so the fine code walked the wrong way.

## Fix

The tt row of bench/loop.py gives the lock code as (1, 40), read from the loop's own ring, and the run starts four fine steps below it, at 36. The open ring reaches 800 MHz at coarse 1 near fine 42 (`doc/line_tuning.png`, line_tuning at tt, schematic), which agrees. From that start the loop set lock 31 reference cycles after the first injected edge (loop bench, tt, schematic, 40 cycles). It is slow because the frame in which the preset code loads still runs its first periods at the reset code, so its late decision counts as a first sign change, and the loop then walks the rest at a quarter step a decision. The run is 48 reference cycles long to leave lock held for more than 16 of them.
