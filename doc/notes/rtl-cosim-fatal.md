# A $fatal in the logic does not stop ngspice

## Cause

aramdll_loop stops with $fatal when a preset plusarg is out of range. Under d_cosim the message is printed and vvp stops, but ngspice runs the transient to the end with every logic output held low and exits with status 0. A missing vvp file behaves the same way after the message "Unable to open input file". A deck that does not look at the logic outputs would report a run with no logic as a pass.

## Fix

tests/cases/cosim/smoke.sp compares the decoded codes and `req` with the expected walk and ends with `quit 1` on any mismatch. Every deck that runs the logic must check that `req` is high one reference edge after reset release and must fail otherwise.
