# The first register write of the loop bench was lost

## Cause

The loop bench first wrote COARSE in reference cycle 2. The logic's reset synchroniser releases on that same edge, so the register block was still in reset and the write was lost, and the ring ran at the reset coarse code 8 (loop bench at tt, 12-cycle run, schematic).

## Fix

The writes start in cycle 3. The bench also holds the loop with CTRL.hold while it runs at the stored codes, and clears hold in standby, because without it the integrator walked the stored code to lock before standby and the relock did not start four steps off.
