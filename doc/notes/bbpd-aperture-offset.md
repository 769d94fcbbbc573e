# bbpd: sense amplifier aperture against a fixed reference level

## Cause

The first detector fed the tap (d) to one side of the StrongARM latch and a fixed level to the other. The latch decides tens of picoseconds after the clock edge, so it compares the tap with the level at that later time. With the level held at 0.9 V by a source in a scratch copy of bench/bbpd.sp at tt (schematic), a tap edge 41 ps after the clock was still seen as early. A two-inverter buffer on the tap, meant to delay it by the same amount, pushed the boundary to the far end of the 60 ps search range on the other side. Near that boundary the latch had not decided 1.1 ns after the clock. The side whose input falls during the evaluation loses its discharge path, which is the likely reason.

## Fix

The latch now works as an arbiter between two rising edges. The tap passes through one inverter (dn), and the clock passes through two (r), so both inputs are low while the latch is precharged and the first one to rise wins. The sampling delay of the latch no longer enters the offset, which is set only by the difference of the two inverter paths. The extra clock inverter is balanced by a weaker pull-up in the tap inverter (xmi2 against xmc4), so the two paths are made of the same kind of devices and follow each other across the corners.
