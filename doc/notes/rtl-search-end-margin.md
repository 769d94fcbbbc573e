# The search end code came late by one count

## Cause

The fine decisions on bits 7 to 5 leave a segment of 32 codes, 4 or so counts wide at 64 periods a count. Ending at the fast end of the segment, as first written, leaves the first own edge early by up to half a period at the eighth edge, past the 0.4 T window timeout. Interpolating between the counts at the two segment ends placed the end code close to the crossing, but each count is exact only to one ring period. In `tb_sar` (line 0.230 + 0.225 c + 0.00132 f ns) the count at (4, 96) read 64 for a period 6.7 ps too long, and the search ended there with the first own edge 54 ps late, which would keep the window from opening.

## Fix

The end code is placed one count on the fast side of the interpolated crossing, and may fall into the segment below. The first own edge then comes early by 0 to T/4, rather than the 0 to T/8 of a count without error. In `tb_sar` the end codes came 73 to 115 ps early without a repeat, and in the logic bench no cold lock at any corner or reference rate needed a retry of its first window.
