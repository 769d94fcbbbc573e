# st_retime: slow clock to q from a weak gated clock

## Cause

In the first cut one inverter (n 4 um, p 8 um) drove the gated clock `gck` into 62 flops, and the `gck_b` inverter hung on the same net. The 20 to 80% rise of `gck` was 160 ps, and `gck_b` followed one more large stage later. At tt the clock to q delay was 480 to 633 ps with 153 ps of spread between bits.

## Fix

`gck` and `gck_b` now have their own drivers (n 8 um, p 16 um), and `gck_b` is taken from the gate output through a small predriver, not from `gck`. The ring clock buffer was widened, and the slave pass gate and the inverter that writes it were widened. The st_retime bench now gives 335 to 414 ps at tt (schematic). The delay is still set mostly by the load of 62 flops on each clock phase.

With the three load phases (note "st_retime: coarse steps loaded on one ring edge") each bit is timed from its own load edge. The st_retime bench then gives 340 to 426 ps at tt (schematic), with every preset, load and hold check passing.
