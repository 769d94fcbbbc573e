# Window: timeout for a missing reference edge

## Cause

A window that the reference never closed held osc low until the next reference edge. One missing edge therefore stopped the ring for a whole reference period, and a window that closes late leaves the ring out of step with the reference, so the next reference edge lands early in its frame and cuts a runt on osc.

## Fix

inj_mux times the window out on transistors. A latch marks a window that has seen the tap high, so only a window opened by a running ring can time out. Once the tap falls in a marked window with ref still low, a weak three-high pmos stack charges the ramp node, and its inverter resets the window latch through the reset gate. Gate then rises and the held edge passes, so osc has one long low pulse and no runt. The reset does not go through the injected flag, so injected stays low for that frame.

The timeout also sets a lockout latch that blocks arming until run falls. The ring therefore runs open for the rest of the outage, and injection returns only after the logic stops the ring and restarts it on a reference edge. Stopping the ring clears both the mark and the lockout, whatever state the latches powered up in.

Three versions failed on the way (window bench, tt, schematic):

| Version | What happened |
|---|---|
| ramp charged while the mark and the tap low held, whatever ref did | the normal reset through the injected flag takes about seven gates after the reference edge, so a ring 100 ps late against the reference timed out, set the lockout and lost injection from the second frame on |
| ramp started from a delayed tap copy, with a MOS capacitor on the ramp | tap to gate rise took 863 ps, 0.77 T at the bench code, of which 232 ps were two small inverters and 340 ps the ramp |
| the present timer | the ramp runs only while ref is low, so a reference edge empties it at once, and it starts from the tap itself with no capacitor |

A chain of inverters in place of the ramp was not used, because a chain passes any pulse longer than one stage.

## Results

The window bench drops the fourth reference edge with the ring 30 ps ahead of the reference, at the code of its sweep nearest 800 MHz (schematic, signoff sim, one run a corner).

| Corner | Code | Tap fall to gate rise | Share of T | Shortest osc pulse | Frames with injected after the miss | Ring edges in the next frame |
|---|---|---|---|---|---|---|
| tt | (0, 128) | 570 ps | 48% | 44.7% | 0 of 2 | 8 |
| ss_hot | (0, 128) | 760 ps | 49% | 45.3% | 0 of 2 | 8 |
| ff_cold | (1, 128) | 478 ps | 40% | 45.2% | 0 of 2 | 8 |

The ss_hot run was made before the release gate of the reference path took the tap in place of its delayed copy, which does not touch the timer.
