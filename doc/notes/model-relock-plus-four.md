# Model: relock from four steps above with a late reference

## Cause

The relock case starts the ring from stored codes four fine steps off the lock code and makes the reference edges after the restarting edge 150 ps late. From four steps below (ring fast) both errors point the same way: the first own edge is 237 ps early, the loop walks up in whole steps and lock is set 15 reference cycles after the wake edge. From four steps above (ring slow) the late reference outweighs the slow ring in the first frame only: the first own edge is 9 ps early and every later one is over 100 ps late. The first two decisions therefore differ in sign, the integrator takes that as its first sign change, switches to quarter steps, and lock comes 27 cycles after the wake edge, against the specification's 24 (model_relock on a fit of the schematic blocks at tt made before inj_mux had its window timeout).

## Fix

None is in the logic yet. The first frame after a restart starts on the restarting edge and ends at the first late one, so its decision carries the whole phase step and the later ones do not. Ignoring it, or not counting a sign change between the first two decisions after a wake, would remove the case. The loop bench runs the start from four steps below on transistors, which is the case that decides the row.
