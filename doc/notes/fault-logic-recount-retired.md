# Planted logic fault: the failed recount is no longer a silent slip

## Cause

The planted logic fault took the recount at coarse 0 with fine at its fast end as a success whatever it counted. With the new search's retries (review M4), a line too slow for the reference then runs its fine search, restarts, times out its first windows, searches the neighbour and still raises cal_fail, with CAUSE 3 in place of 1. The calibration-failure row stayed met with the patch applied, so the row no longer caught it (logic bench on a patched copy, signoff sim of 2026-12-23: failures 13, calfail_flagged 1). The patch also no longer applied to the rewritten search.

## Fix

The planted fault is now a slip in the sequencer: a failed search raises cal_fail but does not park, so OPEN starts a new search, which clears cal_fail (tests/faults/logic-fail-unparked.patch). With it applied the logic bench gave calfail_flagged 0 and 18 failures (signoff sim of the logic bench on a patched copy, 2026-12-23).
