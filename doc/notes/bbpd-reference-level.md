# bbpd: reference level too low for an NMOS input pair

## Cause

A self-biased inverter with long devices (w 0.42 um, l 4 um, equal widths) was used to set the reference side of the latch. Its output settled at 0.67 V at tt, only just above the NMOS threshold with the tail node pulled down. With the tap low, neither input device conducted enough, both latch outputs stayed high (they were even pushed above the supply by kickback), and the detector never decided. A wider PMOS (1.5 um) only raised the level to 0.69 V.

## Fix

The fixed level was removed. Both latch inputs are now driven rail to rail, by the tap inverter on one side and by the clock copy on the other (see the note "bbpd: sense amplifier aperture against a fixed reference level"). This also removes the static current of the bias inverter.
