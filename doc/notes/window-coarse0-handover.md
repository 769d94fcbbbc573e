# Window: the injected cycle ends late at coarse 0 when the reference leads the tap

## Cause

When the reference edge comes before the ring's own edge, which is the case at lock because ref_buf leads ref_b by one reference NAND3, gate rises only after the tap falls, and ring then falls through the gate input of the lattice's return NAND3, about 200 ps later with the wide output NAND2. At coarse 0 the line answers the injected osc edge within three gates, so ring only dips and the ring path never holds osc. The reference path must then end the high phase, and its release (tap rise, release gate, latch, reference NAND3 pull-up from 0 V) ends it later than ring would have. In the window bench with the ring 100 ps behind the reference, each frame slipped: the own edge came 102, 536 and 964 ps after the reference in three frames at tt, code (0, 128), and 105, 637 and 1076 ps at ss_hot (schematic). At ff_cold, code (1, 128), the slip was about 55 ps a frame. No osc pulse fell below 43% of the period.

## Fix

None is in place. The ring path has to take over before the line answers, which needs a faster fall of ring from gate (a wider return NAND3 in the lattice, or gate on a faster input of that NAND3), or a release of the reference path timed from the line rather than from the tap logic. The window bench's late case shows the slip in its per-frame lines and in `late_delay_spread_ps`.
