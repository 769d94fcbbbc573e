# Window: injected missed when the ring edge came after the reference

## Cause

The flag was set by a NAND4 of ref, tap_b, the window latch and run, while the latch was reset by ref and tap_b alone. When the ring's own edge came after the reference, the tap fall started both at once. The latch output fell two gates later, before the NAND4 (minimum devices, four-high stack) had flipped the flag. In the window bench (tt, code (0, 73), ring 100 ps late, schematic) injected read 0 in three of four frames, although the reference replaced every eighth edge.

## Fix

The latch reset now also waits for injected (a NAND3 of ref, tap_b and injected), so the flag is always set before the window closes. Gate rises straight from ref and does not wait for the latch, so the wait costs nothing on the ring. While run is low, injected is held low, so the latch stays set for the whole stop and the restart still waits for a reference edge.

With this fix the window bench reads injected in every frame at ss_hot and ff_cold and in 4 of 4 frames at tt (0, 232) with the ring late. At tt and code (0, 73) with the ring late it still reads 2 of 4. There the flag clears about 220 ps after the window opens, which is close to the reference edge, and the bench requires the flag to be low at that edge. The flag path was not resized.
