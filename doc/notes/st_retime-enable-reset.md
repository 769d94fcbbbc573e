# st_retime: gated clocks running while the ring is stopped

## Cause

The even and fine load enables are latched while the ring clock is high. The ring stops with its clock low, so these latches are shut whenever the ring is stopped, and at power-up their nodes hold whatever the operating point gives them. A gated clock that comes up high opens the slaves of its flops against their presets. In the st_retime bench at tt, which starts every flop from an illegal state with the clock stopped, the fine bits preset to 0 read 1.65 V and 1.36 V during reset, and the preset check failed. In the line_steps bench at ff_cold, which starts st_retime by .ic without a reset, the ring period moved by 3.5% in the first frame, before any step, and the bench stopped on its steady-period check. With the latch nodes also set by .ic, the same step ran steady.

## Fix

Reset now clears both latches (one pmos on the even latch node and one nmos on the fine latch node), so no gated clock runs while the flops preset. The st_retime bench at tt then passes every preset, load and hold check. The line_steps bench, which starts st_retime at its first code by .ic without a reset, also sets the three enable latch nodes off.
