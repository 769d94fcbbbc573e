# Model sweep: no lock at 91 and 98 MHz at ss_hot

## Cause

With the window rule of the model brought to the architecture's timing rules (a window opens only while the reference is low), the model's sweeps at ss_hot found 5 points that never lock, two of them inside the reference range (91 and 98 MHz), at all 8 start phases (`make model-sweep`, 2026-12-22, model fitted from the schematic blocks at ss_hot). At 91 MHz the sequencer runs SAR for about 2.6 µs, enters INJECT, and leaves it for OPEN within three reference cycles because the first window timed out. The search then runs again and ends the same way, so lock never comes in the 6.6 µs run. The same sweep before the window rule changed locked at every point at ss_hot.

## Fix

None is in place. The first window after the search must meet a reference edge while the reference is low, so either the search must end closer to the lock code (pending row r4-first-injection, up to 0.24 T off today) or the restart after a timed-out first window must not repeat the same search. The cold_lock row at 100 MHz still locks at ss_hot in 2.76 µs, so sign-off does not show this. It is kept on signoff/pending under r4-first-injection and cold-lock-range.
