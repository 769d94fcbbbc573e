# Model: leftover load on the ring buffer output

## Cause

When the st_retime clock was moved from the ring buffer output to osc, its share of the estimated load left the line_tuning deck, but the restart deck of the model bench kept 11 fF on clk as "other ring buffer load". That deck already instantiates div8 and outbuf on clk, so the capacitor loaded clk a second time, and the fitted ring buffer, divider and output buffer delays were slower than the core's.

## Fix

The capacitor is removed, and clk keeps its instances and its 60 µm wire. The injection run of the model bench uses the same deck. At tt the fitted ring buffer delay is now 232.9 ps and the divider delay 296.6 ps (model bench, schematic), against 268.4 and 310.2 ps in the fit of an earlier commit that the logic bench's tt delays came from, whose blocks differed in other ways too. The detector deck has no ring buffer and carried no such load.
