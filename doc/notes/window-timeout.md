# Injection window timeout on transistors

## Cause

With a missing reference edge the injection window of inj_mux stays open until the next reference edge. The architecture asks for a window that times out about 0.4 T after the ring's own edge, so the ring runs free through a lost edge and the div-domain watchdog flags it (review R8).

## Attempt

inj_mux got a timer (a weak three-high pmos stack charges a ramp while the tap, the reference and the seen-mark are low, and two inverters sense it), a reset that the timer can also pull, a latch that marks a window that has seen the tap high so that a restart never times out, a skip gate that keeps injection off when the tap rise finds the reference already high, and a lockout. The circuit is in the commit "Try the final matched-point detector and injection window timeout"; the commit after it returns inj_mux to the first loop's.

The window bench at tt (schematic, signoff sim run of 2026-12-22) gave a timeout of 0.64 T after the ring's edge and 1.09 T after the osc crossing, against the 0.4 T of the architecture, no osc pulse under 43%, and 0.29 fF less load on the tap than before. ss_hot and ff_cold, line_tuning and the loop were not run with it.

## Status

Not landed, because the timeout is too long at tt and the blocks were not run at the other corners or in the loop. The pending row window-timeout stays. The logic's watchdog and the model already treat a timed-out window as a lost reference.
