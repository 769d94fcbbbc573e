# bbpd: the tap and ring skew depends on the state of osc

## Cause

The tap stands for ring only if both carry the same load. ring drives the output NAND2, whose gate charge depends on where osc is and how fast it moves, and osc does not reach the rails at coarse 0 with the redrawn fine unit. The tap dummy is a fixed gate load. In bench/bbpd.sp, where osc has settled before each free edge, ring fell 10.6, 7.3 and 12.5 ps after the tap at tt, ss_hot and ff_cold. In the running ring of the window bench ring fell 11.1 ps before the tap at tt, code (0, 128), and 1.2 ps before it at ff_cold, code (1, 128) (schematic). A first free edge in bench/bbpd.sp only 1 ns after the previous one, with osc still falling, gave -14.8 ps at ss_hot.

## Fix

The dummies on the tap and on the reference copy are made alike (gate capacitors, sized from the output NAND2 less the gates that each node already drives), so their errors cancel in the detector: `injected_minus_own_ps` is within 0.5 ps at the three corners in bench/bbpd.sp. The skew in the running ring is not cancelled, and it moves with the fine code, so it stays in the loop's offset until osc swings to the rails (inj_mux-output-swing.md). A dummy made as a whole NAND2 with its own output was tried first, and replacing it by plain gate capacitors left the ss_hot skew unchanged.
