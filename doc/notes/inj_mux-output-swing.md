# inj_mux: osc loses its swing at coarse 0

## Cause

The output NAND2 of the multiplexer drives osc, which carries the whole fine load on the line entry. It was drawn with 5.04 um pull-ups and 1.68 um stacks. At coarse 0 with most of the fine load on, the lattice returns an edge sooner than the NAND2 can move osc across the rails, so osc swung only 0.47 to 1.11 V at tt and 0.54 to 1.11 V at ss_hot at code (0, 255) (open ring, schematic). With osc short of the rails, the injected edge starts from a lower level than a free-running edge, because the window holds osc low for longer, so it reaches the threshold later.

## Fix, and what is still open

The output NAND2 is now five times wider: 25.2 um pull-ups and 8.4 um in each device of the two mirrored stacks. With the fine stage of the time (switched nmos and pmos capacitors of 0.2 um length), osc swung 0.09 to 1.66 V at tt, 0.11 to 1.60 V at ss_hot and 0.10 to 1.70 V at ff_cold at (0, 255) (scratch open-ring runs, schematic, without the RC corners), and code (0, 0) ran at 1091 MHz at ss_hot against 989 MHz before.

The fine unit was then redrawn with transmission gates and 0.5 um capacitors for duty, which loads osc about 2.5 times more at full code. With it the window bench at tt gives 0.28 to 1.40 V at (0, 255) and 0.17 to 1.56 V at (0, 128), both in the band (726 and 881 MHz), so the swing is not met. A NAND2 eight times the first one only reached 0.19 to 1.55 V at (0, 255) and slowed the ring, because the lattice's return NAND3 (1.26 um) cannot drive a larger gate load. Rail-to-rail swing with this fine load needs a wider return NAND3 and tap NAND3 in the lattice together with a wider NAND2, or less fine load on osc.

The window bench prints the swing over coarse 0 to 2 at fine 255 and at (0, 0) as `osc_low_max_pct` and `osc_high_min_pct`, and `early_osc_path_skew_ps`, the time from ref_b to osc less the time from ring to osc in a free-running cycle. That skew is what the short swing costs at lock: 21.6 ps at tt and (0, 128).
