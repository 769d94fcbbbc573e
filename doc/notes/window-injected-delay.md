# Window: the injected edge moves with the ring's phase

## Cause

At code (0, 232) osc does not swing from rail to rail. In the window bench at tt (schematic) the free-running ring swung between 0.48 V and 1.11 V, because the output NAND2 drives the whole fine load within half a period. While the window holds osc low it keeps falling, so the injected rise starts from a level that depends on how long the window was closed. When the ring's own edge came 100 ps ahead of the reference, the injected edge came 554 to 609 ps after the reference. When the ring came 100 ps late, it came 404 ps after the reference in the first frame. Each frame therefore removes only part of the phase error, and the offset of the ring's own edge rings over the next frames (for example -100, -223, -166 and -189 ps). Every edge is still injected and no osc pulse falls below 42% of the period.

The effect is smaller at the other lock codes. At tt and code (0, 73), the delay spread over four frames was 5 ps with the ring early. At ff_cold and code (2, 123), the delay was 365 ps with the ring early and 341 ps with it late.

## Fix

None is in place. A faster osc would need a stronger output NAND2 or less fine load on osc. Both move the tuning range that the line benches and the loop were set to, so the change belongs with the ring sizing. The window bench prints the own-edge offset and the injected delay of every frame, so you can check a change against it.
