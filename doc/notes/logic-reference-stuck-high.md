# Logic bench: runt pulses while the reference is stuck high

## Cause

In the case reference_stuck_high the reference rises and stays high for 1 µs. The model opens the window in count 7 of each frame, finds the reference already high and injects at once, inject_delay after the window opened. The ring's low phase in count 7 is then only that delay long, 0.31 ns against a 1.25 ns period at the tt line and delays of the logic bench (25%). This repeats in 6 successive frames, until the ring stops for the rest of the outage. lol, lock and the relock are right.

An earlier version of the model waited for the reference to fall before it opened the window, so the ring and div_clk stopped with the reference high and the div-domain watchdog never flagged the loss.

## Fix

None is in place. The architecture's timing rules let the window open only while the reference is low. With the reference high at that moment, the ring's own edge must pass and injected must stay low, which the watchdog's window timeout then catches without a short pulse. Either inj_mux and the model must follow that rule, or the model is right about inj_mux and inj_mux must be changed to it. The case is listed in tests/logic/known_misses.txt until it passes.
