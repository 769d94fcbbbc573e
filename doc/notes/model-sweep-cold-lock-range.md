# Model sweep: cold lock past 4 µs below 100 MHz

## Cause

The code search lasts a fixed number of reference cycles, because it runs up to ten trials and each one unloads, settles and counts over 16 reference cycles. In the model's sweeps (`make model-sweep`, 2026-12-22, commit 41ccd80, model fitted from the schematic blocks at each corner) the search ended 303 to 319 reference cycles after reset release where it ended above coarse 0, and 240 to 251 where it ended at coarse 0 (ss_hot from 79 MHz up). Injection, LEARN and lock detection then took another 22 to 114 cycles. At 75 MHz a search of 305 cycles alone takes 4.07 µs.

So the 4 µs cold-lock limit holds only near the top of the reference range. At tt only 100 MHz (3.82 µs) and 86 MHz (3.999 µs) lock within it, and 99 MHz already takes 4.03 µs. At ss_hot 79 to 100 MHz pass and 75 to 78 MHz take up to 4.77 µs. At ff_cold 90 to 100 MHz pass and 75 to 89 MHz take up to 4.82 µs. The cold_lock row of sign-off is taken at 100 MHz, where every corner passes, so it does not show this.

## Fix

None is in place. With LEARN and lock detection as they are (up to 114 cycles after the search), cold lock within 4 µs at 75 MHz (300 reference cycles) needs a search of at most about 190 reference cycles. The sweep keeps judging every reference frequency against 4 µs.
