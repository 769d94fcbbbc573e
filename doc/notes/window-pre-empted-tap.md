# Window timeout read from the pre-empted own edge

## Cause

The window bench and the model's window fit count the eighth tap fall after the osc rise that starts a frame. With the split fine loads the tap carries the ring's share of the fine array, and when the injected edge comes 0.2 T before the own edge, the own tap fall of the frame before still comes about 10 ps after the injected osc rise. It was counted as the first tap fall of the new frame, so the held edge was taken one ring period early and read as a hold of 0 ps at tt and ff_cold, and at ss_hot as an edge that was never released. The loop bench stopped in its model fit at all three corners (loop runs of 2026-12-23 01:36 on the merged branch).

## Fix

A tap fall less than half a ring period after the frame start belongs to the frame before and is skipped (`frame_taps` in bench/window.py), in the timeout, the inject run and the missing-edge run. On the tt wave of the failed run the hold now reads 372 ps, 0.30 T; tests/test_window.py has a case with the pre-empted tap fall.
