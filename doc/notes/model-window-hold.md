# Model: window hold read from the wrong tap edge

## Cause

The model takes the window's hold from the restart run of the model bench, where the reference edge at 25 ns is left out and the window keeps the ring's own edge until its timeout lets it go. The first version of the measurement took the first tap fall within 2.5 ns of the missing edge as the held own edge. That was the fall one ring period earlier, whose osc edge had passed normally, so it read a hold of 0. In the model every frame whose own edge came before the reference then timed out, the first trial handover of LEARN lost lock, the logic searched again, and cold lock took 5.06 µs at tt instead of 3.29 µs (model bench at tt, fits from the schematic blocks of that time).

## Fix

The held edge is now the eighth tap fall after the injected edge of the frame before the missing reference edge, and the hold is the time from that fall, plus the tap lead, to the next osc rise. The bench prints the hold (window_hold_ps) with the other restart figures, and the model lets the own edge go that long after its own time.
