# A $fatal in the logic does not stop ngspice

## Cause

The first loop logic (aramdll_loop) stopped with $fatal when a preset plusarg was out of range. Under d_cosim the message is printed and vvp stops, but ngspice runs the transient to the end with every logic output held low and exits with status 0. A missing vvp file behaves the same way after the message "Unable to open input file". A deck that does not look at the logic outputs would report a run with no logic as a pass.

## Fix

tests/cases/cosim/smoke.sp compares the decoded codes, the control outputs, the flags and `reg_rdata` with the expected start and walk, and ends with `quit 1` on any mismatch. aramdll_logic reads no plusargs, but a missing or stale vvp file still leaves every output low. Every deck that runs the logic must check that `core_rst_n` rises within two reference edges of the write that sets CTRL.run, and must fail otherwise. `req` no longer rises at reset release, because the logic waits in OPEN until CTRL.run is set.
