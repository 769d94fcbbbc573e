# The search never started

## Cause

The first aramdll_logic drove the search's abort input with `state != SAR`. On the edge that moves the sequencer from OPEN to SAR the state is still OPEN, so abort and start were high together, and abort wins in the search. The sequencer sat in SAR with the search idle and run_req low. tb_sequence showed it in the calibration-failure case, where cal_fail never rose in 2,000 cycles. The earlier checks had only looked at the state.

## Fix

abort is now `state_next != SAR`, so it is low on the start edge and high on the edge that leaves SAR. tb_sequence checks that cal_fail rises with a ring that is too slow at every code (165 cycles) and that the cold start reaches INJECT with a code.
