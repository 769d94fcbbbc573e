# Model: a manual start times out in its first frame

## Cause

With CTRL.manual the logic raises req and starts the ring on a reference edge, but div8 strobes ld only at count 4 of a running ring, so st_retime still holds its reset code (coarse 8, fine 128) for the first half of the first frame. At tt the first four periods at that code take 13.3 ns, so the ring's own eighth edge comes 8.7 ns after the reference edge that it should meet. Since inj_mux got its window timeout, that window times out, injection stays off until the ring stops, the watchdog reports a timeout, and the logic's stale-restart path goes back to OPEN and SAR. The stored codes are never used: in the model the relock case wakes from the search's codes, or from the reset code, and never from the code written to COARSE and FINE (model bench fits at tt, schematic, model_relock).

## Fix

None yet. The first frame after a manual start must run whole at the stored code before a window opens. Either st_retime loads once while the ring is stopped (a load strobe from the logic while core_rst_n is high and run is low), or the logic runs one frame with inj_en low, stops the ring and restarts it with injection, as it does after SAR. Until then the relock row cannot be reached from stored codes, on transistors or in the model.
