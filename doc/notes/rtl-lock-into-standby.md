# Lock stayed set for one edge in standby

## Cause

lock_detect was restarted while `state != TRACK`. The restart is synchronous, so on the edge that entered STANDBY the state was still TRACK and lock stayed high until the next edge. tb_sequence read lock = 1 in STANDBY.

## Fix

The restart is driven from the next state (`state_next != TRACK`), so lock clears on the edge that leaves TRACK. The watchdog's path is separate: it masks lock at once, without a reference edge.
