# Open ring held by the window latch

## Cause

After the window latch moved into inj_mux with its arming latch, line_tuning found no ring edge at any code at any corner. The bench held ref low and started the ring with run. The window latch can come up set at the operating point, and a set window holds osc low until a reference edge closes it, so the ring never started.

## Fix

The bench now starts the ring on one reference edge, 100 ps after run rises, with the 300 ps edges and 100 ohm of every reference drive. This is also how the ring starts in service, so the bench no longer depends on the power-up state of the latch.
