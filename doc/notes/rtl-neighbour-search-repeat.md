# The neighbour search of a failed first window found the first code again

## Cause

After three retries with the fine code moved toward fast, the logic searches the fine code at the neighbouring coarse code. The search was free to repeat its fine decisions one code away, and at the tt line (100 MHz, every window withheld) the search at coarse 0 found its crossing above fine 224, stepped back up to coarse 1 and ended at (1, 56), the code of the first search. At ss_hot the neighbour above (coarse 1) could not reach the period, and the search stepped back down to (0, 108) next to the first code (0, 112).

## Fix

The neighbour search keeps its coarse code, like the search at the neighbour of a LEARN trial. The neighbour is the code below for a fine code under 128 and the code above otherwise, because only that side reaches the same period. The logic bench case first_window_never now restarts at (1, 56), (1, 48), (1, 40), (1, 24) and (0, 224) and raises cal_fail with CAUSE 3 after 120 cycles. first_window_neighbour locks at the neighbour.
