# A manual start ran its first frame at the reset code

## Cause

With CTRL.manual the logic went from OPEN straight to INJECT, with the ring stopped and st_retime still holding its reset code (8, 128). st_retime loads only on a running ring, so the restarted ring ran half its first frame at the reset code, about three times the period of the stored code at tt. The first window then timed out, the watchdog took it as a restart with stale codes, and the logic went back to the search (model relock case with the window timeout in inj_mux, tt).

## Fix

A manual start now runs the ring open for 3 reference cycles with the stored codes requested and inj_en low, and the watchdog disarmed. div8 then stops the ring with osc low and the codes held (the last clk_out pulses before the stop can be shorter than half a period), inj_en rises, and the ring restarts on a reference edge as after standby. `tests/rtl/tb_sequence.sv` checks the open run and the order of inj_en and run_req, and `tests/cases/cosim/smoke.sp` the timing through d_cosim.
