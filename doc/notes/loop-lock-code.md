# Loop lock code at tt

## Cause

The first transistor loops at tt started from the lock code (0, 232) that line_tuning gives for 800 MHz. At that code the multiplexer's output NAND drives almost the whole fine load, and osc swings only 0.47 to 1.11 V (window bench, tt, schematic). The injected edge then moves with the ring's phase, because it depends on how far osc had fallen.

The next run started from (1, 68), the code that line_tuning gives for 800 MHz at coarse 1. Inside the loop the ring ran at 1341 ps at that code, against 1258 ps in the open-ring bench (loop bench and line_tuning, tt, schematic). Every eighth own edge came over half a period after the reference edge, the window opened with ref already high, and each frame lost a whole reference period. The detector then read the stopped ring as early, so the fine code walked the wrong way. The 6.8% longer period in the loop was also seen at (0, 232), where the ring ran at 1273 ps against 1226 ps open. Its cause is not found yet. The loads on osc, tap and the ring buffer differ between the two benches.

## Fix

The tt row of bench/loop.py gives the lock code as (1, 40), where the loop's own ring runs at about 1250 ps, and the run starts four fine steps below it, at 36. The start row must come from the loop itself until the open-ring bench carries the loop's loads. From that start the loop set lock 31 reference cycles after the first injected edge (loop bench, tt, schematic, 40 cycles). It is slow because the frame in which the preset code loads still runs its first periods at the reset code, so its decision is late and counts as a first sign change, and the loop then walks the rest at a quarter step a decision. The run is 48 reference cycles long to leave lock held for more than 16 of them.
