# refbuf: slow Schmitt stage

## Cause

The first refbuf used 1.5 um NMOS and 3 um PMOS stacks in the Schmitt stage. The stacks drove the 12 um output inverter slowly, and the rising delay was 183 ps at tt in bench/refbuf.sp (schematic).

## Fix

The stacks were doubled to 3 um and 6 um, drawn as two fingers, which brought the rising delay to 144 ps at tt. Longer feedback devices (l 0.5 um instead of 0.15 um) then saved only 2 ps more. They were kept, and a slow DC sweep of the final stage at tt puts its thresholds at 0.91 V and 0.82 V.
