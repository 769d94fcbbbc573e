# bbpd: pass gate on the clock side did not track the tap inverter

## Cause

To match the tap inverter delay, the clock was first passed to the reference input through an always-on pass gate. Its delay is set by the on-resistance of the two devices, which changed far more across the corners than the tap inverter delay did. bench/bbpd.sp (schematic) gave these offsets:

| Pass gate | ss_hot | ff_cold |
|---|---|---|
| w 0.42 um, l 0.15 um | -26 ps | -18 ps |
| w 0.42 um, l 0.5 um | above +60 ps | +18 ps |

Interpolating between the two lengths puts ff_cold near -7 ps where ss_hot is zero, so the pass gate was dropped rather than tuned.

## Fix

The pass gate was replaced by an inverter pair (xmc1 to xmc4), whose second stage is a copy of the tap inverter. Note also that the first pass gate was wired with the clock on the gate and the supply on the source, which held r between 0.6 V and 0.9 V. Check the terminal order (drain, gate, source, body) of any hand-written pass device.
