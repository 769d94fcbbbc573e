# Model sweep: first injection up to 0.21 T off the own edge

## Cause

The search decides fine bits 7 to 4 and then ends in the middle of the last 16-code segment, so the period can still be up to 8 fine LSB off the target. The first frame after the search runs 8 periods before the reference edge is injected, so the injected edge lands up to 64 LSB of period away from the ring's own edge. In the fits of the sweep run an LSB is 3.1 to 4.8 ps at the codes where the loop locks, which gives 0.14 to 0.20 T for 64 LSB (T the target period). The count's resolution of one ring cycle in 128 adds up to T/16.

In the model's sweeps (`make model-sweep`, 2026-12-22, commit 41ccd80, model fitted from the schematic blocks at each corner) the first injection lay between -0.21 T and +0.19 T. It passed T/8 at 14 of 67 points at tt, 14 at ss_hot and 10 at ff_cold, at every start phase of those points. The offset follows a sawtooth across the coarse interval with one tooth per 16-code segment. No integrator carried before lock at any point, and cal_fail never rose.

## Fix

None is in place. Resolving the fine code to 2 or 4 LSB before the handover would bring the first injection within T/8, but each more fine trial adds about 30 reference cycles to a search that already makes cold lock miss 4 µs below 100 MHz (see the note on cold lock past 4 µs below 100 MHz).
