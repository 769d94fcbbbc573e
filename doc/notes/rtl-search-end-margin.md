# The search end code came late by one count, then early by two

## Cause

The fine decisions on bits 7 to 5 leave a segment of 32 codes, about 4 counts wide at 64 periods a count. Ending at the fast end of the segment leaves the first own edge early by up to half a period at the eighth edge, past the 0.4 T window timeout, so the search interpolates between the counts at the two segment ends. Each count is exact only to one ring period. In `tb_sar` (line 0.230 + 0.225 c + 0.00132 f ns) the count at (4, 96) read 64 for a period 6.7 ps too long, and the search ended there with the first own edge 54 ps late.

## Attempts

With the end code one count on the fast side of the interpolated crossing, the first own edge was never late, but the model sweep at tt (fit of the model bench at tt, 536 starts at commit 235f44e) put the first injection at +0.035 to +0.278 T, outside T/8 at 272 starts. With half a count of margin it was -0.015 to +0.173 T, outside T/8 at 64 starts.

## Fix

The search ends at the interpolated crossing, rounded toward fast. A late first edge is taken by the window, which opens at the ring's falling edge before the reference edge. The model sweeps at commit 419131a put the first injection within -0.073 to +0.080 T at tt, -0.096 to +0.076 T at ss_hot and -0.062 to +0.093 T at ff_cold, with lock within 3.76, 3.69 and 3.41 µs. The one failing point, at ss_hot and 120.1 MHz outside the reference range, ends at (0, 0) with no faster code to go to.
