# A restart ran its first frame at the last code that st_retime had loaded

## Cause

st_retime loads only on a running ring, so after a stop it holds the last code that loaded, whatever the logic drives. Twice a restart began at the wrong code. After the search had counted (c - 1, 128) for the downward K, it set its end code with req low and handed over, so the ring restarted at (0, 128) instead of (1, 72) and the first window timed out (logic bench, model, tt). After a failed LEARN trial the logic restored the home code only as it stopped the ring, so the first frame of the restart ran at the trial code (1, 166), at 1,500 ps.

## Fix

The search ends with its end code loaded: req rises again for 3 cycles of open ring before it hands over. After a failed trial the logic restores coarse and fine on the same edge and keeps the open ring running for 3 cycles before it stops it. A restart with codes kept (standby, lost reference) needs neither, because the codes did not change while the ring ran.
