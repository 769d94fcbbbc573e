# Logic bench: runt pulses while the reference is stuck high

## Cause

In the case reference_stuck_high the reference rises and stays high for 1 µs. The model opened the window in count 7 of each frame, found the reference already high and injected at once, inject_delay after the window opened. The ring's low phase in count 7 was then only that delay long, 0.31 ns against a 1.25 ns period at the tt line (25%), and this repeated in 6 successive frames until the ring stopped. lol, lock and the relock were right.

## Fix

The model now follows the architecture's timing rules: the window opens only while the reference is low. With the reference high at the falling edge of count 7, injected is cleared, the ring's own edge passes on time and no window opens in that frame. The watchdog then reads injected low at the next falling div_clk edge, takes it as a window timeout, and the logic stops the ring as for any lost reference. In the logic bench run of 2026-12-22 (tt line, tt delays of the model bench) the case passes all 17 checks with no clk_out pulse under 40% of the period, and it relocks 25 cycles after the reference returns.

The transistor blocks do not follow the rule yet. div8 requests the window in count 6 whatever the reference does, and inj_mux sets the window on the tap rise while armed, so nothing in them keeps the window shut when the reference is already high. No transistor run with the reference stuck high has been made. It stays on the list of open items as window-reference-low.
