# Logic bench: K at the fine end is still not learned

## Attempt

The handover cases run at the tt, ss_hot and ff_cold lines. LEARN settles at both neighbours of the home code, but every code then runs at the one period that the reference sets, so K comes from the home code and not from the fine end where a crossing happens. The line of the logic bench is straight within each coarse code, with an LSB that grows from code to code (1.19 times from coarse 0 to 1 at ss_hot, 1.22 from 1 to 2 at ff_cold), so K at the end differs from K at home by (r − 1) LSB for each fine code between them. In the logic bench run of 2026-12-22 the first crossings landed 3 and 10 LSB off at tt, moved the eighth edge by about 440 ps at ss_hot (7 clk_out pulses under 40% while the 2^-F steps walked back), and at ff_cold, where coarse 1 cannot reach the home period, the way back up landed 50 LSB slow and lost the window.

Returning to whole-LSB steps after a handover in lock was tried to walk such a landing back quickly. It broke the model's tracking assertion (7 LSB in 8 locked decisions against at most 5) at ff_cold, because the digital tracking bandwidth must stay under a tenth of the reference, and it was taken out.

## Open

The ratio r would have to be known to 1 or 2% for a landing within 1.5 LSB. The open-ring counts of the search resolve a period to 1/64 (about 8 LSB), and counts long enough to do better take 50 or more reference cycles each, which the 4 µs cold lock cannot spare. The three handover cases stay listed misses of the logic bench.
